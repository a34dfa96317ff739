# ============================================================================
# test_settling.py  settling of a tone with known lags
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import settling

F0 = 2.45e9
BAND = 0.5


def lag_waveform(levels, edges, taus, end, step=10e-12):
    """Tone whose amplitude moves to each new level with its own lag."""
    time = np.arange(0.0, end + step / 2, step)
    amplitude = np.full_like(time, levels[0])
    for index, (edge, tau) in enumerate(zip(edges, taus)):
        after = time >= edge
        start = amplitude[np.argmax(after) - 1]
        target = levels[index + 1]
        amplitude[after] = target + (start - target) * np.exp(-(time[after] - edge) / tau)
    return time, amplitude * np.sin(2 * np.pi * F0 * time)


def expected_settle(start, final, tau):
    """Time for a first-order lag to come within BAND dB of its final value."""
    if start < final:
        return tau * np.log((1 - start / final) / (1 - 10 ** (-BAND / 20)))
    return tau * np.log((start / final - 1) / (10 ** (BAND / 20) - 1))


@pytest.mark.parametrize("taus", [(4e-9, 1.5e-9), (1.5e-9, 4e-9)])
def test_each_edge_and_the_worst(taus):
    # High range, then 12 dB down, then back up
    levels = (1.0, 0.25, 1.0)
    edges = (50e-9, 150e-9)
    end = 250e-9
    time, output = lag_waveform(levels, edges, taus, end)

    worst, each = settling.worst_settle(time, output, F0, edges, end)
    expected = [expected_settle(levels[0], levels[1], taus[0]),
                expected_settle(levels[1], levels[2], taus[1])]
    assert each == pytest.approx(expected, abs=0.4e-9)
    assert worst == pytest.approx(max(expected), abs=0.4e-9)


def test_falling_and_rising_differ():
    # A 12 dB fall takes longer than a 12 dB rise with the same lag
    fall = expected_settle(1.0, 0.25, 2e-9)
    rise = expected_settle(0.25, 1.0, 2e-9)
    assert fall > 1.5 * rise
    time, output = lag_waveform((1.0, 0.25, 1.0), (50e-9, 150e-9), (2e-9, 2e-9), 250e-9)
    _, each = settling.worst_settle(time, output, F0, (50e-9, 150e-9), 250e-9)
    assert each[0] == pytest.approx(fall, abs=0.4e-9)
    assert each[1] == pytest.approx(rise, abs=0.4e-9)


def test_unsettled_segment_fails():
    time, output = lag_waveform((1.0, 0.25), (50e-9,), (40e-9,), 100e-9)
    with pytest.raises(settling.MeasureError):
        settling.settle_time(time, output, F0, 50e-9, 100e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_level_settle_from_either_side(sign):
    # Supply current approaching 6.8 mA with a 100 ns lag from 20 ns
    time = np.arange(0.0, 3e-6, 1e-9)
    tau = 100e-9
    values = 6.8e-3 * (1 - sign * np.exp(-np.clip(time - 20e-9, 0, None) / tau))
    measured = settling.level_settle_time(time, values, 20e-9)
    assert measured == pytest.approx(tau * np.log(100), rel=0.01)


def test_level_settle_slower_lag_reads_longer():
    time = np.arange(0.0, 3e-6, 1e-9)
    fast = settling.level_settle_time(time, 1 - np.exp(-time / 50e-9), 0.0)
    slow = settling.level_settle_time(time, 1 - np.exp(-time / 150e-9), 0.0)
    assert slow == pytest.approx(3 * fast, rel=0.02)


def test_level_unsettled_fails():
    time = np.arange(0.0, 1e-6, 1e-9)
    with pytest.raises(settling.MeasureError, match="not settled"):
        settling.level_settle_time(time, 1 - np.exp(-time / 400e-9), 0.0)
