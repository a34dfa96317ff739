# ============================================================================
# test_loopgain.py  loop gain and phase margin of known loops
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import loopgain
from lagstep_lna.benches import measure_bias_loops
from lagstep_lna.tables import MeasureError

from conftest import CASES


def two_pole(frequency, dc_gain, pole_1, pole_2):
    s = 2j * np.pi * frequency
    return dc_gain / ((1 + s / (2 * np.pi * pole_1)) * (1 + s / (2 * np.pi * pole_2)))


def two_pole_margin(dc_gain, pole_1, pole_2):
    """Unity-gain frequency and phase margin of a two-pole loop, closed form."""
    a = 1 / (pole_1 ** 2 * pole_2 ** 2)
    b = 1 / pole_1 ** 2 + 1 / pole_2 ** 2
    c = 1 - dc_gain ** 2
    unity = np.sqrt((-b + np.sqrt(b * b - 4 * a * c)) / (2 * a))
    return unity, 180 - np.degrees(np.arctan(unity / pole_1) + np.arctan(unity / pole_2))


def probe_readings(gain, load=0.5, output=2.0):
    """Tian probe readings of a loop gm / (load + output) with unequal sides."""
    gm = gain * (load + output)
    total = output + load + gm
    driver_voltage = -(load + gm) / total
    load_voltage = output / total
    probe_current = -load / total
    return driver_voltage, load_voltage, probe_current


# ----------------------------------------------------------------------------
# Probe arithmetic
# ----------------------------------------------------------------------------
def test_tian_returns_the_loop_gain():
    frequency = np.logspace(0, 9, 361)
    gain = two_pole(frequency, 100.0, 1e4, 1e6)
    result = loopgain.tian(*probe_readings(gain))
    assert np.allclose(result, gain, rtol=1e-9)


def test_tian_with_sides_swapped_is_wrong():
    frequency = np.logspace(0, 9, 361)
    gain = two_pole(frequency, 100.0, 1e4, 1e6)
    driver_voltage, load_voltage, probe_current = probe_readings(gain)
    swapped = loopgain.tian(load_voltage, driver_voltage, probe_current)
    assert not np.allclose(swapped, gain, rtol=0.1)


# ----------------------------------------------------------------------------
# Phase margin
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("dc_gain", [100.0, 200.0])
def test_two_pole_margin(dc_gain):
    frequency = np.logspace(0, 9, 361)
    gain = two_pole(frequency, dc_gain, 1e4, 1e6)
    unity, expected = two_pole_margin(dc_gain, 1e4, 1e6)

    found_gain, margin, crossing = loopgain.margin(frequency, gain)
    assert found_gain == pytest.approx(dc_gain, rel=1e-6)
    assert margin == pytest.approx(expected, abs=1.0)
    assert crossing == pytest.approx(unity, rel=0.01)


def test_gain_that_never_reaches_one():
    frequency = np.logspace(0, 9, 361)
    gain = two_pole(frequency, 0.5, 1e4, 1e6)
    dc_gain, margin, crossing = loopgain.margin(frequency, gain)
    assert dc_gain == pytest.approx(0.5, rel=1e-6)
    assert margin == loopgain.NO_CROSSING_DEG
    assert crossing == 0.0


@pytest.mark.parametrize("phases, expected", [((-100.0, -150.0), 30.0), ((-150.0, -100.0), 30.0)])
def test_worst_of_two_crossings(phases, expected):
    # |T| falls through 1 near 300 Hz, rises near 30 kHz and falls near 300 kHz
    frequency = np.array([1e1, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7])
    magnitude_db = np.array([20.0, 10.0, -10.0, -10.0, 10.0, -10.0, -20.0])
    phase = np.array([0.0, phases[0], phases[0], phases[1], phases[1], phases[1], phases[1]])
    gain = 10 ** (magnitude_db / 20) * np.exp(1j * np.radians(phase))
    _, margin, _ = loopgain.margin(frequency, gain)
    assert margin == pytest.approx(expected, abs=1e-6)


def test_sweep_that_ends_above_one_fails():
    frequency = np.logspace(0, 4, 41)
    with pytest.raises(MeasureError):
        loopgain.margin(frequency, two_pole(frequency, 100.0, 1e4, 1e6))


def test_positive_feedback_fails():
    frequency = np.logspace(0, 9, 361)
    with pytest.raises(MeasureError):
        loopgain.margin(frequency, -two_pole(frequency, 100.0, 1e4, 1e6))


# ----------------------------------------------------------------------------
# Bench files
# ----------------------------------------------------------------------------
def test_bench_reads_ngspice_probes(ngspice):
    folder = ngspice((CASES / "two_pole_loops.sp").read_text())
    figures = dict((name, value) for name, value, _ in measure_bias_loops(folder))

    unity, expected = two_pole_margin(100.0, 1e4, 1e6)
    assert figures["replica_phase_margin_deg"] == pytest.approx(expected, abs=1.0)
    assert figures["replica_dc_gain_db"] == pytest.approx(40.0, abs=0.01)
    assert figures["replica_unity_mhz"] == pytest.approx(unity / 1e6, rel=0.01)
    assert figures["level_shift_phase_margin_deg"] == loopgain.NO_CROSSING_DEG
    assert figures["level_shift_dc_gain_db"] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_garbled_file_fails():
    with pytest.raises(MeasureError):
        measure_bias_loops(CASES / "garbled_loop")


def test_missing_files_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure_bias_loops(tmp_path)
