# ============================================================================
# twotone.py  third-order intercept from two-tone runs
# ============================================================================
import numpy as np

from .tables import MeasureError, read_table, read_vectors
from .tone import SAMPLES_PER_PERIOD

TONES = (2.45e9, 2.46e9)
SPACING = TONES[1] - TONES[0]
PRODUCTS = (2 * TONES[0] - TONES[1], 2 * TONES[1] - TONES[0])
SOURCE_OHM = 100.0

# A run must hold this many samples per period of the upper product, and
# the highest bin of the flanks must sit this far below the weaker product.
MIN_SAMPLES_PER_PERIOD = 16
FLOOR_MARGIN_DB = 10.0
FLANKS = ((2.0e9, 2.40e9), (2.51e9, 2.9e9))

FUNDAMENTAL_SLOPE = (0.9, 1.1)
IM3_SLOPE = (2.7, 3.3)


# ----------------------------------------------------------------------------
# Powers
# ----------------------------------------------------------------------------
def dbm(amplitude):
    """Power of a peak amplitude a as a^2/(2 x 100 ohm), in dBm.

    For a half EMF this is the available power of the 100 ohm differential
    source, (2a)^2/(8 x 100 ohm). v(outp,outn) is referred the same way, so
    output minus input power is the gain over half the source EMF.
    """
    return 10.0 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2.0 * SOURCE_OHM) / 1e-3)


# ----------------------------------------------------------------------------
# Spectrum of one window
# ----------------------------------------------------------------------------
def window_periods(length):
    """Whole periods of the tone spacing in a window, or an error."""
    periods = length * SPACING
    count = int(round(periods))
    if count < 1 or abs(periods - count) > 1e-6:
        raise MeasureError(f"window of {length * 1e9:.6g} ns is not a whole number of "
                           f"{1e9 / SPACING:g} ns periods")
    return count


def spectrum(time, values, start, length):
    """Peak amplitudes on the bins of one window, 1/length apart."""
    periods = window_periods(length)
    stop = start + length
    if start < time[0] - 1e-15 or stop > time[-1] + 1e-15:
        raise MeasureError(f"window {start:g} to {stop:g} s outside the run "
                           f"({time[0]:g} to {time[-1]:g} s)")

    inside = np.count_nonzero((time >= start - 1e-15) & (time <= stop + 1e-15))
    needed = int(np.ceil(MIN_SAMPLES_PER_PERIOD * PRODUCTS[1] * length))
    if inside < needed:
        raise MeasureError(f"{inside} samples in the window, at least {needed} needed")

    count = SAMPLES_PER_PERIOD * int(round(TONES[0] * length))
    grid = start + np.arange(count) * (length / count)
    samples = np.interp(grid, time, values)
    amplitude = 2.0 * np.abs(np.fft.rfft(samples)) / count
    frequency = np.arange(amplitude.size) * SPACING / periods
    return frequency, amplitude


def bin_of(frequency, value):
    index = int(round(value / frequency[1]))
    if abs(frequency[index] - value) > 1e-3 * frequency[1]:
        raise MeasureError(f"no bin at {value / 1e9:g} GHz")
    return index


def tone_levels(time, output, emf, start, length):
    """Input, fundamental and IM3 powers of one two-tone window, in dBm.

    The input is the available power of one tone. The fundamental is the
    mean of both tones and IM3 the stronger of the two products, both as
    output powers referred to 100 ohm.
    """
    frequency, source = spectrum(time, emf, start, length)
    _, response = spectrum(time, output, start, length)
    tones = [bin_of(frequency, value) for value in TONES]
    products = [bin_of(frequency, value) for value in PRODUCTS]

    input_dbm = dbm(source[tones])
    if abs(input_dbm[0] - input_dbm[1]) > 0.1:
        raise MeasureError(f"tones of unequal input, {input_dbm[0]:.2f} and {input_dbm[1]:.2f} dBm")

    fundamental = dbm(response[tones])
    im3 = dbm(response[products])

    flank = np.zeros(frequency.size, dtype=bool)
    for low, high in FLANKS:
        flank |= (frequency >= low) & (frequency <= high)
    floor = dbm(np.max(response[flank]))
    if np.min(im3) < floor + FLOOR_MARGIN_DB:
        raise MeasureError(f"IM3 at {np.min(im3):.1f} dBm is within {FLOOR_MARGIN_DB:g} dB "
                           f"of the spectrum floor at {floor:.1f} dBm")

    return dict(input_dbm=float(np.mean(input_dbm)),
                fundamental_dbm=float(np.mean(fundamental)),
                im3_dbm=float(np.max(im3)),
                im3_lower_dbm=float(im3[0]),
                im3_upper_dbm=float(im3[1]),
                floor_dbm=float(floor))


# ----------------------------------------------------------------------------
# Intercept
# ----------------------------------------------------------------------------
def slope(x, y):
    return float(np.polyfit(x, y, 1)[0])


def intercept(input_dbm, fundamental_dbm, im3_dbm):
    """IIP3 in dBm from three or more levels, with slopes of 1 and 3 checked.

    Each level gives input + (fundamental - IM3)/2. The result is their mean,
    which is the crossing of lines of slope 1 and 3 fitted to the levels.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    fundamental_dbm = np.asarray(fundamental_dbm, dtype=float)
    im3_dbm = np.asarray(im3_dbm, dtype=float)
    if not input_dbm.size == fundamental_dbm.size == im3_dbm.size:
        raise MeasureError("levels, fundamentals and products differ in count")
    if input_dbm.size < 3:
        raise MeasureError(f"{input_dbm.size} input levels, at least 3 needed")
    if np.any(np.diff(np.sort(input_dbm)) < 1.0):
        raise MeasureError("input levels less than 1 dB apart")

    slopes = slope(input_dbm, fundamental_dbm), slope(input_dbm, im3_dbm)
    if not (FUNDAMENTAL_SLOPE[0] <= slopes[0] <= FUNDAMENTAL_SLOPE[1]
            and IM3_SLOPE[0] <= slopes[1] <= IM3_SLOPE[1]):
        raise MeasureError(f"slopes {slopes[0]:.3f} (fundamental) and {slopes[1]:.3f} (IM3) "
                           f"against input, expected near 1 and 3")

    iip3 = float(np.mean(input_dbm + 0.5 * (fundamental_dbm - im3_dbm)))
    return iip3, slopes


# ----------------------------------------------------------------------------
# One run of the two-tone deck
# ----------------------------------------------------------------------------
def read_run(folder):
    """Powers of one two-tone run from twotone.txt and twotone_window.txt."""
    window = read_table(folder / "twotone_window.txt", 4)
    if window.shape[0] != 1:
        raise MeasureError(f"{folder / 'twotone_window.txt'}: {window.shape[0]} rows, expected 1")
    start, length = window[0, 1], window[0, 3]
    time, (output, emf) = read_vectors(folder / "twotone.txt", 2)
    return tone_levels(time, output, emf, start, length)
