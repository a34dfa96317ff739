# ============================================================================
# loopgain.py  loop gain and phase margin from a Tian probe
# ============================================================================
import numpy as np

from .tables import MeasureError

# Phase margin given to a loop whose gain never reaches 1
NO_CROSSING_DEG = 180.0


def tian(driver_voltage, load_voltage, probe_current):
    """Loop gain T from the two injections of a Tian probe.

    The probe voltage source runs from the driving side of the broken net to
    the load side, and the current source injects 1 A into the driving side.
    driver_voltage and load_voltage come from the voltage injection, and
    probe_current is ngspice's current of the voltage source in the current
    injection, which flows into its load-side terminal. T is defined for a closed-loop
    response of 1 / (1 + T), so a negative feedback loop has T > 0 at DC.
    """
    driver_voltage = np.asarray(driver_voltage, dtype=complex)
    load_voltage = np.asarray(load_voltage, dtype=complex)
    load_current = -np.asarray(probe_current, dtype=complex)
    if np.any(load_voltage == 0) or np.any(load_current == 0):
        raise MeasureError("probe reads zero on the load side")

    voltage_ratio = -driver_voltage / load_voltage
    current_ratio = (1.0 - load_current) / load_current
    return (voltage_ratio * current_ratio - 1.0) / (voltage_ratio + current_ratio + 2.0)


def phase_deg(gain):
    """Unwrapped phase in degrees, the first point taken in (-180, 180]."""
    return np.degrees(np.unwrap(np.angle(gain)))


def unity_crossings(frequency, gain):
    """Frequencies where |T| passes 1, and the phase there, interpolated in log f."""
    magnitude_db = 20.0 * np.log10(np.abs(gain))
    phase = phase_deg(gain)
    log_frequency = np.log10(frequency)
    sign = magnitude_db > 0.0
    index = np.flatnonzero(sign[1:] != sign[:-1])
    share = -magnitude_db[index] / (magnitude_db[index + 1] - magnitude_db[index])
    crossing = 10.0 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return crossing, crossing_phase


def margin(frequency, gain):
    """DC gain, phase margin in degrees and unity-gain frequency of a loop.

    The margin is the least over every crossing of |T| = 1. Where |T| stays
    below 1 over the whole sweep the loop cannot oscillate, and the margin is
    given as NO_CROSSING_DEG with a crossing frequency of 0.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or frequency.shape != gain.shape:
        raise MeasureError("loop gain needs matching frequency and gain vectors")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MeasureError("loop gain is not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError("frequencies not positive and increasing")
    if abs(gain[-1]) >= 1.0:
        raise MeasureError("loop gain still at or above 1 at the end of the sweep")

    dc_gain = abs(gain[0])
    if abs(np.degrees(np.angle(gain[0]))) > 90.0:
        raise MeasureError("loop gain starts with positive feedback")

    crossing, crossing_phase = unity_crossings(frequency, gain)
    if crossing.size == 0:
        return dc_gain, NO_CROSSING_DEG, 0.0
    margins = 180.0 + crossing_phase
    worst = int(np.argmin(margins))
    return dc_gain, float(margins[worst]), float(crossing[worst])
