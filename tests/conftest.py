# ============================================================================
# conftest.py  shared helpers for the measurement tests
# ============================================================================
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck text in a fresh folder and return that folder."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(text):
        deck = tmp_path / "case.sp"
        deck.write_text(text)
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path,
                                capture_output=True, text=True, timeout=120)
        if result.returncode != 0:
            pytest.fail(f"ngspice failed:\n{result.stdout}\n{result.stderr}")
        return tmp_path

    return run
