# ============================================================================
# test_overload.py  gain recovery after a burst
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import overload
from lagstep_lna.tables import MeasureError

F0 = 2.45e9
PROBE = 4.472e-3
START, END = 40e-9, 90e-9


def burst_run(drop_db, tau, gain=20.0, end=400e-9, step=10e-12):
    """Probe with a burst, and an output whose gain recovers with lag tau."""
    time = np.arange(0.0, end, step)
    level = np.full_like(time, PROBE)
    level[(time > START) & (time < END)] = 1.414
    emf = level * np.sin(2 * np.pi * F0 * time)
    loss = 1 - 10 ** (-drop_db / 20)
    factor = np.where(time >= END, 1 - loss * np.exp(-(time - END) / tau), 1.0)
    factor[(time > START) & (time < END)] = 0.01
    output = gain * factor * emf
    return time, output, emf, level


def expected(drop_db, tau):
    loss = 1 - 10 ** (-drop_db / 20)
    return tau * np.log(loss / (1 - 10 ** (-0.5 / 20)))


@pytest.mark.parametrize("tau", [20e-9, 40e-9])
def test_known_recovery(tau):
    recovery, gain_db, drop = overload.recovery_time(*burst_run(2.0, tau), F0)
    assert recovery == pytest.approx(expected(2.0, tau), rel=0.03)
    assert gain_db == pytest.approx(20 * np.log10(20.0), abs=0.01)
    assert drop == pytest.approx(-20 * np.log10(1 - (1 - 10 ** -0.1) * np.exp(-5e-9 / tau)), abs=0.1)


def test_gain_above_before_also_counts():
    # A gain that overshoots by 2 dB recovers from above
    recovery, _, _ = overload.recovery_time(*burst_run(-2.0, 30e-9), F0)
    loss = 10 ** (2.0 / 20) - 1
    assert recovery == pytest.approx(30e-9 * np.log(loss / (10 ** (0.5 / 20) - 1)), rel=0.03)


def test_no_drop_reads_zero():
    recovery, _, _ = overload.recovery_time(*burst_run(0.0, 30e-9), F0)
    assert recovery == 0.0


def test_not_recovered_fails():
    with pytest.raises(MeasureError, match="not recovered"):
        overload.recovery_time(*burst_run(6.0, 200e-9), F0)


def test_no_burst_fails():
    time, output, emf, level = burst_run(2.0, 30e-9)
    with pytest.raises(MeasureError, match="no burst"):
        overload.recovery_time(time, output, emf, np.full_like(level, PROBE), F0)
