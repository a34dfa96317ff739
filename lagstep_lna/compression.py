# ============================================================================
# compression.py  input 1 dB compression point
# ============================================================================
import numpy as np

from .tables import MeasureError


def p1db(input_dbm, gain_db, reference_steps=3):
    """Input power where the gain has fallen 1 dB below its small-signal value.

    input_dbm rises step by step; the small-signal gain is the mean of the
    first reference_steps steps.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if input_dbm.size <= reference_steps or np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("input steps too few or not rising")

    small_signal = np.mean(gain_db[:reference_steps])
    drop = small_signal - gain_db
    beyond = np.flatnonzero(drop >= 1.0)
    if beyond.size == 0:
        raise MeasureError("gain never compressed by 1 dB")
    index = beyond[0]
    if index < reference_steps:
        raise MeasureError("compressed within the reference steps")

    share = (1.0 - drop[index - 1]) / (drop[index] - drop[index - 1])
    return input_dbm[index - 1] + share * (input_dbm[index] - input_dbm[index - 1])
