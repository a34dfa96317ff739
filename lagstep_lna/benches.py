# ============================================================================
# benches.py  figures read from each bench's output files
# ============================================================================
import numpy as np

from . import compression, kick, loopgain, noise, overload, settling, sparams, tone
from .tables import MeasureError, read_range, read_vectors

F0 = 2.45e9
BAND = (2.40e9, 2.50e9)
SOURCE_OHM = 100.0


class Figures(list):
    """Figures of one run, printed only once all of them are taken."""

    def add(self, name, value, unit=""):
        value = float(value)
        if not np.isfinite(value):
            raise MeasureError(f"{name} is not finite")
        self.append((name, value, unit))

    def print(self):
        for name, value, unit in self:
            suffix = f" {unit}" if unit else ""
            print(f"{name} = {value:.6g}{suffix}")


# ----------------------------------------------------------------------------
# sp bench
# ----------------------------------------------------------------------------
def measure_sp(folder):
    figures = Figures()
    results = {}
    for mode in ("high", "low"):
        network = sparams.read_network(folder / f"sp_{mode}.txt")
        differential, common = sparams.mixed_mode(network)
        frequency = network.f
        in_band = sparams.band(frequency, *BAND)

        k, delta = sparams.rollett(differential)
        k_common, delta_common = sparams.rollett(common)
        sdd11 = sparams.db(differential.s[:, 0, 0])
        gain_sp = sparams.at(frequency, sparams.open_voltage_gain(differential), F0)

        ac_frequency, (gain, out_p, out_n, zin) = read_vectors(
            folder / f"ac_{mode}.txt", 4, complex_values=True)
        results[mode] = dict(ac_frequency=ac_frequency, gain=gain, out_p=out_p,
                             out_n=out_n, zin=zin, gain_sp=gain_sp)

        figures.add(f"sdd11_{mode}_db", np.max(sdd11[in_band]), "dB")
        figures.add(f"k_min_{mode}", np.min(k))
        figures.add(f"delta_max_{mode}", np.max(delta))
        figures.add(f"k_common_min_{mode}", np.min(k_common))
        figures.add(f"delta_common_max_{mode}", np.max(delta_common))
        figures.add(f"gain_{mode}_db", sparams.db(sparams.at(ac_frequency, gain, F0)), "dB")
        figures.add(f"gain_sp_{mode}_db", sparams.db(gain_sp), "dB")

    high, low = results["high"], results["low"]
    if not np.array_equal(high["ac_frequency"], low["ac_frequency"]):
        raise MeasureError("ac runs of the two ranges on different frequencies")
    frequency = high["ac_frequency"]
    in_band = sparams.band(frequency, *BAND)
    step = sparams.db(high["gain"][in_band]) - sparams.db(low["gain"][in_band])
    figures.add("step_min_db", np.min(step), "dB")
    figures.add("step_max_db", np.max(step), "dB")

    gain_ac = sparams.db(sparams.at(frequency, high["gain"], F0))
    figures.add("gain_sp_error_db", gain_ac - sparams.db(high["gain_sp"]), "dB")

    # Halves compared with the negative side turned by 180 degrees
    ratio = sparams.at(frequency, high["out_p"] / -high["out_n"], F0)
    figures.add("gain_imbalance_db", sparams.db(ratio), "dB")
    figures.add("phase_imbalance_deg", np.degrees(np.angle(ratio)), "deg")
    figures.add("re_zin_ohm", np.real(sparams.at(frequency, high["zin"], F0)), "ohm")
    return figures


# ----------------------------------------------------------------------------
# noise bench
# ----------------------------------------------------------------------------
def measure_noise(folder):
    figures = Figures()
    frequency, (inoise,) = read_vectors(folder / "noise.txt", 1)
    value = sparams.at(frequency, inoise, F0)
    mode = read_range(folder)
    figures.add(f"nf_{mode}_db", noise.noise_figure_db(value, SOURCE_OHM), "dB")

    # The band sweep must meet the single point at 2.45 GHz
    sweep_frequency, (sweep,) = read_vectors(folder / "noise_sweep.txt", 1)
    if not np.isclose(sparams.at(sweep_frequency, sweep, F0), value, rtol=1e-6, atol=0.0):
        raise MeasureError("noise_sweep.txt differs from noise.txt at 2.45 GHz")
    figures.add(f"nf_{mode}_band_max_db",
                np.max(noise.noise_figure_db(sweep[sparams.band(sweep_frequency, *BAND)], SOURCE_OHM)),
                "dB")

    sources, total = noise.read_contributions(folder / "noise_devices.txt")
    shares = noise.noise_shares(sources, total)
    if shares["m1"] == 0.0:
        raise MeasureError("no contribution of M1 in noise_devices.txt")
    for group, share in shares.items():
        figures.add(f"share_{group}_pct", share, "%")
    return figures


# ----------------------------------------------------------------------------
# Transient benches
# ----------------------------------------------------------------------------
def measure_function(folder, window=20e-9):
    figures = Figures()
    time, (output, emf) = read_vectors(folder / "function.txt", 2)
    start, stop = time[-1] - window, time[-1]
    gain = abs(tone.phasor(time, output, F0, start, stop)) / abs(tone.phasor(time, emf, F0, start, stop))
    mode = read_range(folder)
    figures.add(f"gain_{mode}_db", 20.0 * np.log10(gain), "dB")
    return figures


def crossings(time, values):
    """Times where a logic waveform crosses half its swing, either way."""
    half = 0.5 * (np.max(values) + np.min(values))
    above = values > half
    index = np.flatnonzero(above[1:] != above[:-1])
    share = (half - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def measure_gsel(folder):
    figures = Figures()
    time, (output, drive) = read_vectors(folder / "gsel.txt", 2)
    edges = crossings(time, drive)
    # The first crossing is the power-up ramp, which is not a gsel edge.
    edges = edges[1:]
    if edges.size != 2:
        raise MeasureError(f"{edges.size} gsel edges found, expected 2")
    worst, each = settling.worst_settle(time, output, F0, edges, time[-1])
    figures.add("settle_low_ns", each[0] * 1e9, "ns")
    figures.add("settle_high_ns", each[1] * 1e9, "ns")
    figures.add("settle_ns", worst * 1e9, "ns")
    return figures


def measure_p1db(folder, window=2e-9):
    figures = Figures()
    time, (output, emf, amplitude) = read_vectors(folder / "p1db.txt", 3)
    # Each step ends where the amplitude starts to move to the next one
    moving = np.flatnonzero(np.abs(np.diff(amplitude)) > 1e-12)
    if moving.size == 0:
        raise MeasureError("input amplitude never steps")
    starts = moving[np.insert(np.diff(moving) > 1, 0, True)]
    ends = np.append(time[starts], time[-1])
    steps = []
    for end in ends:
        start = end - window
        level = abs(tone.phasor(time, emf, F0, start, end))
        gain = abs(tone.phasor(time, output, F0, start, end)) / level
        # Available power of the 100 ohm source; the differential EMF is 2 x emfp
        power_w = (2.0 * level) ** 2 / (8.0 * SOURCE_OHM)
        steps.append((10.0 * np.log10(power_w / 1e-3), 20.0 * np.log10(gain)))
    steps = np.array(steps)
    steps = steps[np.argsort(steps[:, 0])]
    mode = read_range(folder)
    figures.add(f"p1db_{mode}_dbm", compression.p1db(steps[:, 0], steps[:, 1]), "dBm")
    return figures


# ----------------------------------------------------------------------------
# Power-up, common-mode kick and overload benches
# ----------------------------------------------------------------------------
def measure_op(folder):
    """Power-up time, supply ramp start to idd within 1% of its high-range level."""
    figures = Figures()
    time, (supply,) = read_vectors(folder / "op.txt", 1)
    _, (step,) = read_vectors(folder / "range_step.txt", 1)
    high_range = time <= step[0]
    powerup = settling.level_settle_time(time[high_range], supply[high_range], 0.0)
    figures.add("powerup_ns", powerup * 1e9, "ns")
    return figures


KICK_CASES = ("terminated", "shorted", "open")


def measure_cm_kick(folder):
    figures = Figures()
    worst = None
    for mode in ("high", "low"):
        for case in KICK_CASES:
            time, (common, pulse) = read_vectors(folder / f"cm_kick_{mode}_{case}.txt", 2)
            moving = np.flatnonzero(pulse > 0.5 * np.max(pulse))
            if moving.size == 0:
                raise MeasureError(f"no kick in cm_kick_{mode}_{case}.txt")
            ringing, first = kick.ringing_db(time, common, time[moving[0]])
            figures.add(f"cm_first_{mode}_{case}_mv", first * 1e3, "mV")
            figures.add(f"cm_ring_{mode}_{case}_db", ringing, "dB")
            worst = ringing if worst is None else max(worst, ringing)
    figures.add("cm_ring_db", worst, "dB")
    return figures


def measure_overload(folder):
    figures = Figures()
    time, (output, emf, level) = read_vectors(folder / "overload.txt", 3)
    mode = read_range(folder)
    recovery, gain, drop = overload.recovery_time(time, output, emf, level, F0)
    figures.add(f"gain_before_{mode}_db", gain, "dB")
    figures.add(f"drop_5ns_{mode}_db", drop, "dB")
    figures.add("recovery_ns", recovery * 1e9, "ns")
    return figures


# ----------------------------------------------------------------------------
# Bias loops
# ----------------------------------------------------------------------------
BIAS_LOOPS = ("replica", "level_shift")


def measure_bias_loops(folder):
    figures = Figures()
    frequency, voltages = read_vectors(folder / "loop_voltage.txt", 2 * len(BIAS_LOOPS),
                                       complex_values=True)
    current_frequency, currents = read_vectors(folder / "loop_current.txt", len(BIAS_LOOPS),
                                               complex_values=True)
    if not np.array_equal(frequency, current_frequency):
        raise MeasureError("the two injections ran on different frequencies")

    for index, name in enumerate(BIAS_LOOPS):
        driver, load = voltages[2 * index], voltages[2 * index + 1]
        gain = loopgain.tian(driver, load, currents[index])
        dc_gain, phase_margin, unity = loopgain.margin(frequency, gain)
        figures.add(f"{name}_dc_gain_db", 20.0 * np.log10(dc_gain), "dB")
        figures.add(f"{name}_phase_margin_deg", phase_margin, "deg")
        figures.add(f"{name}_unity_mhz", unity / 1e6, "MHz")
    return figures


BENCHES = {
    "bias_loops": measure_bias_loops,
    "sp": measure_sp,
    "noise": measure_noise,
    "function": measure_function,
    "gsel": measure_gsel,
    "p1db": measure_p1db,
    "op": measure_op,
    "cm_kick": measure_cm_kick,
    "overload": measure_overload,
}
