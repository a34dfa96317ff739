# ============================================================================
# tone.py  amplitude of a tone in a transient waveform
# ============================================================================
import numpy as np

from .tables import MeasureError

SAMPLES_PER_PERIOD = 64


def uniform(time, values, frequency, start, stop):
    """Waveform resampled on whole periods from start to stop."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run")
    periods = int(np.floor((stop - start) * frequency + 1e-9))
    if periods < 1:
        raise MeasureError("window shorter than one period")
    count = periods * SAMPLES_PER_PERIOD
    grid = start + np.arange(count) / (SAMPLES_PER_PERIOD * frequency)
    return grid, np.interp(grid, time, values)


def phasor(time, values, frequency, start, stop):
    """Complex amplitude of the tone over whole periods in a window."""
    grid, samples = uniform(time, values, frequency, start, stop)
    return 2.0 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def envelope(time, values, frequency, start, stop, step_periods=0.25):
    """Tone amplitude over a sliding window of one period."""
    grid, samples = uniform(time, values, frequency, start, stop)
    rotated = samples * np.exp(-2j * np.pi * frequency * grid)
    kernel = np.ones(SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    amplitude = 2.0 * np.abs(np.convolve(rotated, kernel, mode="valid"))
    centres = grid[:amplitude.size] + 0.5 / frequency
    stride = max(1, int(step_periods * SAMPLES_PER_PERIOD))
    return centres[::stride], amplitude[::stride]
