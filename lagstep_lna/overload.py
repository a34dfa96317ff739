# ============================================================================
# overload.py  gain recovery after an input burst
# ============================================================================
import numpy as np

from .tables import MeasureError
from .tone import envelope, phasor


def burst_edges(time, level, probe):
    """Start and end of the burst in the EMF amplitude, around the probe level."""
    above = np.flatnonzero(level > 1.5 * probe)
    if above.size == 0:
        raise MeasureError("no burst in the input amplitude")
    first, last = above[0], above[-1]
    before = np.flatnonzero(level[:first] <= probe * 1.000001)
    after = np.flatnonzero(level[last:] <= probe * 1.000001)
    if before.size == 0 or after.size == 0:
        raise MeasureError("burst does not return to the probe level")
    return time[before[-1]], time[last + after[0]]


def recovery_time(time, output, emf, level, frequency, band_db=0.5, reference_s=20e-9, tail_s=20e-9):
    """Time from the end of the burst until the gain stays within band_db of its level before.

    Also returns the gain before the burst and the gain drop 5 ns after it, in dB.
    """
    probe = level[0]
    if probe <= 0:
        raise MeasureError("no probe tone")
    start, end = burst_edges(time, level, probe)

    window = (start - reference_s, start)
    reference = abs(phasor(time, output, frequency, *window)) / abs(phasor(time, emf, frequency, *window))
    if reference <= 0:
        raise MeasureError("no tone at the output before the burst")

    centres, amplitude = envelope(time, output, frequency, end, time[-1])
    gain = np.maximum(amplitude, 1e-30) / probe
    error_db = 20.0 * np.log10(gain / reference)
    drop_db = -np.interp(end + 5e-9, centres, error_db)

    outside = np.flatnonzero(np.abs(error_db) > band_db)
    if outside.size == 0:
        return 0.0, 20.0 * np.log10(reference), drop_db
    last = outside[-1]
    if centres[last] >= time[-1] - tail_s:
        raise MeasureError("gain not recovered before the end of the run")

    low, high = abs(error_db[last]), abs(error_db[last + 1])
    share = (low - band_db) / (low - high)
    crossing = centres[last] + share * (centres[last + 1] - centres[last])
    return max(crossing - end, 0.0), 20.0 * np.log10(reference), drop_db
