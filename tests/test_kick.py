# ============================================================================
# test_kick.py  ringing after a common-mode kick
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import kick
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
