# ============================================================================
# test_tables.py  rejection of missing, empty and garbled input
# ============================================================================
import subprocess
import sys

import pytest

import numpy as np

from lagstep_lna.tables import MeasureError, read_range, read_vectors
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


@pytest.mark.parametrize("level, name", [(0, "low"), (1, "high")])
def test_range_of_a_run(tmp_path, level, name):
    (tmp_path / "range.txt").write_text(f" 1.00000000e+00  {level:.8e}\n")
    assert read_range(tmp_path) == name


def test_range_missing_or_odd(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        read_range(tmp_path)
    (tmp_path / "range.txt").write_text(" 1.0 0.5\n")
    with pytest.raises(MeasureError, match="neither"):
        read_range(tmp_path)


def test_function_figure_named_for_the_range(tmp_path):
    time = np.arange(0.0, 60e-9, 5e-12)
    emf = 4.472e-3 * np.sin(2 * np.pi * 2.45e9 * time)
    rows = np.column_stack([time, 10 * emf, time, emf])
    np.savetxt(tmp_path / "function.txt", rows)
    (tmp_path / "range.txt").write_text(" 1.0 0.0\n")
    result = run_bench("function", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "gain_low_db = 20 dB"


@pytest.mark.parametrize("level, name", [(0, "nf_low_db"), (1, "nf_high_db")])
def test_noise_figure_named_for_the_range(tmp_path, level, name):
    (tmp_path / "noise.txt").write_text(" 2.45e9 1.0e-9\n")
    (tmp_path / "noise_sweep.txt").write_text(" 2.40e9 1.1e-9\n 2.45e9 1.0e-9\n 2.50e9 1.1e-9\n")
    (tmp_path / "noise_devices.txt").write_text(
        "onoise_n.xdut.xcore.xm1p.nsg13_lv_nmos = 4e-9\n"
        "onoise_n.xdut.xcore.xm1p.nsg13_lv_nmos_idid = 4e-9\n"
        "onoise_r.xlgp.rloss = 3e-9\n"
        "onoise_r.xlgp.rloss_thermal = 3e-9\n"
        "onoise_spectrum = 5e-9\n")
    (tmp_path / "range.txt").write_text(f" 1.0 {level}.0\n")
    result = run_bench("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    assert result.stdout.startswith(f"{name} = ")
    assert "share_m1_pct = 64 %" in result.stdout
    assert "share_lg_pct = 36 %" in result.stdout


def test_noise_sweep_off_the_point_fails(tmp_path):
    (tmp_path / "noise.txt").write_text(" 2.45e9 1.0e-9\n")
    (tmp_path / "noise_sweep.txt").write_text(" 2.40e9 1.1e-9\n 2.45e9 1.2e-9\n 2.50e9 1.1e-9\n")
    (tmp_path / "range.txt").write_text(" 1.0 1.0\n")
    result = run_bench("noise", tmp_path)
    assert result.returncode != 0
    assert "noise_sweep.txt differs" in result.stderr


def test_spice_numbers():
    from lagstep_lna.tables import spice_number
    assert spice_number("90f") == pytest.approx(90e-15)
    assert spice_number("9.85n") == pytest.approx(9.85e-9)
    assert spice_number("2meg") == pytest.approx(2e6)
    assert spice_number("2m") == pytest.approx(2e-3)
    assert spice_number("0.2") == pytest.approx(0.2)
    for text in ("wide", ".", ""):
        with pytest.raises(MeasureError, match="not a number"):
            spice_number(text)
