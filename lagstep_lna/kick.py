# ============================================================================
# kick.py  common-mode ringing after a kick
# ============================================================================
import numpy as np

from .tables import MeasureError


def deviation(time, values, kick, baseline_s):
    """Waveform minus its mean over baseline_s before the kick."""
    before = (time >= kick - baseline_s) & (time < kick)
    if before.sum() < 4:
        raise MeasureError("too few points before the kick")
    return values - np.mean(values[before])


def peak(time, values, start, stop):
    """Largest magnitude in a window, which must lie inside the run."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 4:
        raise MeasureError(f"too few points from {start:g} to {stop:g} s")
    return np.max(np.abs(values[inside]))


def ringing_db(time, values, kick, baseline_s=10e-9, first_s=10e-9, late=(50e-9, 70e-9), floor=1e-9):
    """Ringing left late after the kick, relative to the first peak, in dB.

    Also returns the first peak, in volts. A first peak below floor is no kick.
    """
    offset = deviation(time, values, kick, baseline_s)
    first = peak(time, offset, kick, kick + first_s)
    if first <= floor:
        raise MeasureError("the kick moved nothing")
    remaining = peak(time, offset, kick + late[0], kick + late[1])
    return 20.0 * np.log10(max(remaining, 1e-30) / first), first
