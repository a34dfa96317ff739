# ============================================================================
# test_kick.py  ringing after a common-mode kick
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import kick
from lagstep_lna.benches import measure_cm_kick
from lagstep_lna.tables import MeasureError

KICK = 20e-9


def ringing(decay_s, level=0.9, step=5e-12, end=100e-9):
    """Damped 3 GHz ringing of 2 mV from the kick, on a DC level."""
    time = np.arange(0.0, end, step)
    after = np.clip(time - KICK, 0.0, None)
    wave = 2e-3 * np.exp(-after / decay_s) * np.sin(2 * np.pi * 3e9 * after)
    return time, level + np.where(time >= KICK, wave, 0.0)


def test_known_decay():
    # Decay of 10 ns leaves exp(-5) of the first peak at 50 ns
    time, values = ringing(10e-9)
    ratio_db, first = kick.ringing_db(time, values, KICK)
    assert first == pytest.approx(2e-3, rel=0.02)
    assert ratio_db == pytest.approx(20 * np.log10(np.exp(-5)), abs=0.3)


def test_slower_decay_reads_higher():
    fast = kick.ringing_db(*ringing(5e-9), KICK)[0]
    slow = kick.ringing_db(*ringing(20e-9), KICK)[0]
    assert slow > fast + 20


def test_level_does_not_count():
    low = kick.ringing_db(*ringing(10e-9, level=0.2), KICK)[0]
    high = kick.ringing_db(*ringing(10e-9, level=1.2), KICK)[0]
    assert low == pytest.approx(high, abs=1e-6)


def test_run_too_short_fails():
    time, values = ringing(10e-9, end=60e-9)
    with pytest.raises(MeasureError, match="outside the run"):
        kick.ringing_db(time, values, KICK)


def test_no_kick_fails():
    time = np.arange(0.0, 100e-9, 5e-12)
    with pytest.raises(MeasureError, match="moved nothing"):
        kick.ringing_db(time, np.full_like(time, 0.9), KICK)


def write_cases(folder, slow_case):
    """Six kick runs, of which slow_case rings longest."""
    for mode in ("high", "low"):
        for case in ("terminated", "shorted", "open"):
            decay = 20e-9 if f"{mode}_{case}" == slow_case else 5e-9
            time, values = ringing(decay)
            pulse = np.where((time >= KICK) & (time < KICK + 100e-12), 10e-3, 0.0)
            rows = np.column_stack([time, values, time, pulse])
            np.savetxt(folder / f"cm_kick_{mode}_{case}.txt", rows)


@pytest.mark.parametrize("slow_case", ["high_terminated", "low_open"])
def test_worst_case_is_reported(tmp_path, slow_case):
    write_cases(tmp_path, slow_case)
    figures = dict((name, value) for name, value, _ in measure_cm_kick(tmp_path))
    expected = kick.ringing_db(*ringing(20e-9), KICK)[0]
    assert figures["cm_ring_db"] == pytest.approx(expected, abs=1e-9)
    assert figures[f"cm_ring_{slow_case}_db"] == pytest.approx(expected, abs=1e-9)
    others = [value for name, value in figures.items()
              if name.startswith("cm_ring_") and name not in ("cm_ring_db", f"cm_ring_{slow_case}_db")]
    assert max(others) < expected - 20


def test_missing_case_fails(tmp_path):
    write_cases(tmp_path, "high_open")
    (tmp_path / "cm_kick_low_shorted.txt").unlink()
    with pytest.raises(MeasureError, match="cm_kick_low_shorted.txt"):
        measure_cm_kick(tmp_path)
