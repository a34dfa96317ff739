# ============================================================================
# settling.py  gain settling after gain-select edges
# ============================================================================
import numpy as np

from .tables import MeasureError
from .tone import envelope


def settle_time(time, output, frequency, edge, end, band_db=0.5, final_s=10e-9):
    """Time from an edge until the tone stays within band_db of its final level.

    The final level is the mean envelope over the last final_s before end.
    """
    centres, amplitude = envelope(time, output, frequency, edge, end)
    tail = centres >= end - final_s
    if tail.sum() < 4:
        raise MeasureError("too few points to take the final level")
    final = np.mean(amplitude[tail])
    if final <= 0:
        raise MeasureError("no tone at the output")

    error_db = np.abs(20.0 * np.log10(np.maximum(amplitude, 1e-30) / final))
    outside = np.flatnonzero(error_db > band_db)
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if centres[last] >= end - final_s:
        raise MeasureError("not settled before the end of the segment")

    # Crossing between the last point outside and the first inside
    low, high = error_db[last], error_db[last + 1]
    share = (low - band_db) / (low - high)
    crossing = centres[last] + share * (centres[last + 1] - centres[last])
    return max(crossing - edge, 0.0), final


def worst_settle(time, output, frequency, edges, end):
    """Settling times of each edge, each judged up to the next edge."""
    bounds = list(edges[1:]) + [end]
    times = [settle_time(time, output, frequency, edge, stop)[0]
             for edge, stop in zip(edges, bounds)]
    return max(times), times


def level_settle_time(time, values, start, share=0.01, final_s=100e-9):
    """Time from start until values stay within share of their final level.

    The final level is the mean over the last final_s of the run.
    """
    tail = time >= time[-1] - final_s
    if tail.sum() < 4:
        raise MeasureError("too few points to take the final level")
    final = np.mean(values[tail])
    if final == 0:
        raise MeasureError("final level is zero")

    error = np.abs(values / final - 1.0)
    outside = np.flatnonzero((error > share) & (time >= start))
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - final_s:
        raise MeasureError("not settled before the end of the run")

    low, high = error[last], error[last + 1]
    part = (low - share) / (low - high)
    crossing = time[last] + part * (time[last + 1] - time[last])
    return max(crossing - start, 0.0)
