# ============================================================================
# test_tables.py  rejection of missing, empty and garbled input
# ============================================================================
import subprocess
import sys

import pytest

from lagstep_lna.tables import MeasureError, read_vectors
from conftest import CASES, ROOT


def run_bench(bench, folder):
    return subprocess.run([sys.executable, "-m", "lagstep_lna", bench, str(folder)],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_vectors(tmp_path / "absent.txt", 1)


def test_empty_file(tmp_path):
    path = tmp_path / "empty.txt"
    path.write_text("\n")
    with pytest.raises(MeasureError, match="empty"):
        read_vectors(path, 1)


def test_garbled_file(tmp_path):
    path = tmp_path / "garbled.txt"
    path.write_text(" 2.45e9 1.0e-9\n 2.46e9 x.0e-9\n")
    with pytest.raises(MeasureError, match="not a number"):
        read_vectors(path, 1)


def test_short_row(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text(" 2.45e9 1.0e-9\n 2.46e9\n")
    with pytest.raises(MeasureError, match="fields"):
        read_vectors(path, 1)


def test_command_names_file_and_prints_no_figure(tmp_path):
    (tmp_path / "noise.txt").write_text((CASES / "garbled_noise.txt").read_text())
    result = run_bench("noise", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "noise.txt" in lines[0]


def test_command_missing_file(tmp_path):
    result = run_bench("sp", tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "sp_high.txt" in result.stderr
