# ============================================================================
# fit.py  model parameters from the block runs of one corner
# ============================================================================
from pathlib import Path

import numpy as np

from .tables import MeasureError, read_table, read_vectors, spice_number

F0 = 2.45e9
OMEGA = 2 * np.pi * F0
RANGES = ("high", "low")

# Lag of M1's non-reciprocal current. With the lag near the 3 ps that a
# plain transit delay would need, the common mode went unstable near 27 GHz
# through Lis and the drain capacitance; from 10 ps on it stayed stable.
DELAY_M1 = 20e-12

# Column order of the joined circuit's operating point (joined.sp)
OPERATING_POINT = ("gate_p", "gate_n", "source_p", "source_n", "drain_p", "drain_n",
                   "cascode_p", "cascode_n", "out_p", "out_n", "cascode_gate",
                   "steer", "steer_b", "supply", "iref", "idd")

# Terminal order of the M1 Y-matrix columns (m1.sp): current, driven terminal
M1_TERMINALS = ("g", "d", "s")

# Core nets of each half and the model node they land on
HALVES = {"p": {"inp": "in", "gp": "gate", "srcp": "source", "drp": "drain",
                "casp": "cascode", "outp": "out"},
          "n": {"inn": "in", "gn": "gate", "srcn": "source", "drn": "drain",
                "casn": "cascode", "outn": "out"}}
WITHIN = {("in", "gate"), ("gate", "source"), ("gate", "drain"), ("drain", "source"),
          ("cascode", "out")}
ACROSS = {("gate", "gate"), ("source", "source"), ("drain", "drain"), ("cascode", "cascode"),
          ("out", "out"), ("gate", "drain"), ("gate", "source"), ("drain", "source")}
ACROSS_NAMES = {("gate", "drain"): "gate_drain_cross", ("gate", "source"): "gate_source_cross",
                ("drain", "source"): "drain_source_cross"}


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------
def read_single(path, count, complex_values=False):
    """One row of COUNT vectors, as a list of values."""
    _, vectors = read_vectors(path, count, complex_values)
    if len(vectors[0]) != 1:
        raise MeasureError(f"{path}: {len(vectors[0])} rows, expected 1")
    return [vector[0] for vector in vectors]


def read_operating_point(path):
    return dict(zip(OPERATING_POINT, read_single(path, len(OPERATING_POINT))))


def at_frequency(path, count, frequency=F0):
    """Complex vectors of a wrdata file at FREQUENCY, which must be a point of it."""
    scale, vectors = read_vectors(path, count, complex_values=True)
    index = int(np.argmin(np.abs(scale - frequency)))
    if abs(scale[index] - frequency) > 1e-6 * frequency:
        raise MeasureError(f"{path}: no point at {frequency:g} Hz")
    return [vector[index] for vector in vectors]


# ----------------------------------------------------------------------------
# Network fits
# ----------------------------------------------------------------------------
def reactive_terms(omega, reactive):
    """a and b of reactive = a*omega - b/omega, least squares.

    Both columns are scaled about the band centre, because in plain units
    they lie about 20 decades apart and the solve returned wrong signs.
    """
    centre = np.sqrt(omega.min() * omega.max())
    basis = np.column_stack([omega / centre, -centre / omega])
    (first, second), *_ = np.linalg.lstsq(basis, reactive, rcond=None)
    return first / centre, second * centre


def parallel_rlc(frequency, impedance):
    """R, L and C of a parallel RLC, least squares on its admittance."""
    frequency = np.asarray(frequency, float)
    admittance = 1 / np.asarray(impedance, complex)
    omega = 2 * np.pi * frequency
    conductance = np.mean(admittance.real)
    capacitance, inverse_inductance = reactive_terms(omega, admittance.imag)
    if conductance <= 0 or capacitance <= 0 or inverse_inductance <= 0:
        raise MeasureError("impedance is not a parallel RLC")
    return 1 / conductance, 1 / inverse_inductance, capacitance


def series_rlc(frequency, impedance):
    """R, L and C of a series RLC, least squares on its impedance."""
    frequency = np.asarray(frequency, float)
    impedance = np.asarray(impedance, complex)
    omega = 2 * np.pi * frequency
    resistance = np.mean(impedance.real)
    inductance, elastance = reactive_terms(omega, impedance.imag)
    if resistance < 0 or elastance <= 0:
        raise MeasureError("impedance is not a series RLC")
    return resistance, inductance, 1 / elastance


def transconductance(gate, current, bias, span=0.08):
    """gm1, gm2 and gm3 of id(vgs) about BIAS, from a fifth-order fit over +/-SPAN."""
    gate = np.asarray(gate, float) - bias
    current = np.asarray(current, float)
    inside = np.abs(gate) <= span * (1 + 1e-9)
    if np.count_nonzero(inside) < 8:
        raise MeasureError("too few points of the transfer curve about the bias")
    coefficients = np.polynomial.polynomial.polyfit(gate[inside], current[inside], 5)
    return coefficients[1], coefficients[2], coefficients[3]


# ----------------------------------------------------------------------------
# M1 elements from its Y-matrix
# ----------------------------------------------------------------------------
def m1_elements(matrix, r_gate):
    """Model elements of M1 from its 3x3 Y-matrix (rows: current into g, d, s).

    The series gate resistance is taken off first, so the capacitances are
    those of the inner gate. The capacitances are returned as a network of
    two-terminal capacitors, which is reciprocal. The rest of the drain and
    source rows, Im Yds less Im Ysd, is returned as the transcapacitance
    c_moving, which the model makes from a lagged source node.
    """
    impedance = np.linalg.inv(np.asarray(matrix, complex))
    impedance[0, 0] -= r_gate
    inner = np.linalg.inv(impedance)
    capacitance = inner.imag / OMEGA
    conductance = inner.real
    c_gs = -capacitance[0, 2]
    c_gd = -capacitance[0, 1]
    c_ds = -capacitance[2, 1]
    moving = capacitance[1, 2] - capacitance[2, 1]
    source_column = -conductance[1, 2]
    elements = {
        "c_gs": c_gs, "c_gd": c_gd, "c_gb": capacitance[0, 0] - c_gs - c_gd,
        "c_ds": c_ds, "c_db": capacitance[1, 1] - c_gd - c_ds,
        "c_sb": capacitance[2, 2] + moving - c_gs - c_ds,
        "c_moving": moving,
        "gm_rf": conductance[1, 0], "gds": conductance[1, 1],
        "gmb_rf": source_column - conductance[1, 0] - conductance[1, 1],
    }
    # A negative capacitor or delay makes a transient grow out of band.
    for name in ("c_gs", "c_gd", "c_ds", "c_db", "c_sb"):
        if elements[name] < 0:
            raise MeasureError(f"M1 {name} = {elements[name]:.3g} is negative")
    return elements


def delayed_current(moving, delay):
    """g_delay of g_delay (vs - vs lagged by DELAY) with Im Y of omega MOVING at
    2.45 GHz, and the conductance it adds there, which gmb gives back."""
    phase = OMEGA * delay
    g_delay = moving * (1 + phase ** 2) / delay
    return g_delay, g_delay * phase ** 2 / (1 + phase ** 2)


def cascode_elements(y_cc, y_oc, y_co, y_oo, mode):
    """Trio two-port of one range, Im Yoc beyond the reciprocal part as a delay."""
    if y_cc.real <= 0 or y_oc.real >= 0:
        raise MeasureError("cascode does not conduct to the tank")
    c_co = min(y_co.imag / OMEGA, 0.0)
    delay = (y_oc.imag / OMEGA - c_co) / -y_oc.real
    if delay < 0:
        raise MeasureError(f"cascode delay of the {mode} range is negative")
    return {
        f"g_cc_{mode}": y_cc.real, f"c_cc_{mode}": y_cc.imag / OMEGA,
        f"g_oc_{mode}": y_oc.real, f"delay_{mode}": delay,
        f"g_co_{mode}": y_co.real, f"c_co_{mode}": c_co,
        f"g_oo_{mode}": y_oo.real, f"c_oo_{mode}": y_oo.imag / OMEGA,
    }


def tank_with_series(r_tank, l_tank, r_series):
    """Inductance and parallel resistance that give the fitted tank with Ld's series loss."""
    reactance = OMEGA * l_tank
    if r_series <= 0 or 2 * r_series >= reactance:
        raise MeasureError(f"series loss of {r_series:g} ohm does not fit the tank")
    l_series = (l_tank + np.sqrt(l_tank ** 2 - (2 * r_series / OMEGA) ** 2)) / 2
    left = 1 / r_tank - r_series / (r_series ** 2 + (OMEGA * l_series) ** 2)
    r_parallel = 1 / left if left > 1e-9 else 1e9
    return l_series, r_parallel


def decoupling(frequency, admittance):
    """c_decap, c_damp and r_damp of a capacitor beside a damped capacitor."""
    from scipy.optimize import least_squares

    omega = 2 * np.pi * np.asarray(frequency, float)
    admittance = np.asarray(admittance, complex)
    total = admittance[0].imag / omega[0]
    if total <= 0:
        raise MeasureError("decap admittance is not capacitive")

    def model(values):
        c_direct, c_damped, r_damped = np.exp(values)
        return 1j * omega * c_direct + 1 / (r_damped + 1 / (1j * omega * c_damped))

    def residual(values):
        error = (model(values) - admittance) / np.abs(admittance)
        return np.concatenate([error.real, error.imag])

    start = np.log([total / 2, total / 2, 1 / np.max(admittance.real)])
    result = least_squares(residual, start)
    if not result.success or np.max(np.abs(residual(result.x))) > 0.2:
        raise MeasureError("decap admittance does not fit a damped pair of capacitors")
    return dict(zip(("c_decap", "c_damp", "r_damp"), np.exp(result.x)))


# ----------------------------------------------------------------------------
# Output limit
# ----------------------------------------------------------------------------
def fundamental(time, signal, frequency=F0, periods=5):
    """Amplitude at FREQUENCY over the last PERIODS periods of a record.

    A least-squares fit of a sine, a cosine and an offset, so the window
    need not hold a whole number of samples per period.
    """
    time = np.asarray(time, float)
    signal = np.asarray(signal, float)
    window = time >= time[-1] - periods / frequency * (1 - 1e-6)
    if np.count_nonzero(window) < 20 * periods:
        raise MeasureError("record too short for its fundamental")
    phase = 2 * np.pi * frequency * time[window]
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones_like(phase)])
    (cosine, sine, _), *_ = np.linalg.lstsq(basis, signal[window], rcond=None)
    return float(np.hypot(cosine, sine))


def limiter(x, order, cubic=0.0):
    """x / (1 + cubic x^2 + x^(2 order))^(1 / (2 order)).

    CUBIC gives the compression at small levels and ORDER the sharpness of
    the clip at 1.
    """
    square = x * x
    return x / (1 + cubic * square + square ** order) ** (1 / (2 * order))


def describing_gain(x, order=1, cubic=0.0):
    """Fundamental of limiter(x sin t) over x, the compression of the limit."""
    theta = np.linspace(0, 2 * np.pi, 512, endpoint=False)
    x = np.atleast_1d(np.asarray(x, float))
    safe = np.maximum(x, 1e-6)
    wave = limiter(safe[:, None] * np.sin(theta), order, cubic)
    out = 2 * np.mean(wave * np.sin(theta), axis=1) / safe
    return np.where(x < 1e-6, 1.0, out)


ORDERS = (1, 2, 3, 4)
CUBICS = (0.0, 0.1, 0.2, 0.35, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0, 4.0, 6.0)

# Each step's error in dB is weighed against its own compression, so the
# small and mid steps, where the cubic term shows, count as much as the clip.
FLOOR_DB = 0.02


def limit_error(current, measured, limit, order, cubic):
    fitted = 20 * np.log10(describing_gain(current / limit, order, cubic))
    return np.sum(((fitted - measured) / (np.abs(measured) + FLOOR_DB)) ** 2)


def output_limit(current, output):
    """Limit current, knee order and cubic weight of the tank current.

    CURRENT is the linear signal current into the tank at each step and
    OUTPUT the output fundamental. The smallest step sets the linear gain.
    Every order and cubic weight is tried, each with its best limit, and the
    closest is kept. Where the largest step compresses by less than 0.01 dB,
    no limit is seen, and 30 times the largest current is returned with
    order 1, so a bias far off still gives a model to compare.
    """
    current = np.asarray(current, float)
    output = np.asarray(output, float)
    order = np.argsort(current)
    current, output = current[order], output[order]
    if len(current) < 3 or current[0] <= 0 or np.any(output <= 0):
        raise MeasureError("output limit needs three or more positive steps")
    compression = output / current / (output[0] / current[0])
    if compression[-1] > 10 ** (-0.01 / 20):
        return current[-1] * 30, 1, 0.0
    measured = 20 * np.log10(compression)

    best = None
    candidates = np.geomspace(current[-1] / 30, current[-1] * 30, 241)
    for knee in ORDERS:
        for cubic in (CUBICS if knee > 1 else (0.0,)):
            errors = [limit_error(current, measured, limit, knee, cubic) for limit in candidates]
            index = int(np.argmin(errors))
            if 0 < index < len(candidates) - 1 and (best is None or errors[index] < best[0]):
                best = (errors[index], candidates[index], knee, cubic)
    if best is None:
        raise MeasureError("output limit outside the fitted span")

    _, limit, knee, cubic = best
    low, high = limit / 1.03, limit * 1.03
    for _ in range(30):
        left, right = low * (high / low) ** (1 / 3), low * (high / low) ** (2 / 3)
        if (limit_error(current, measured, left, knee, cubic)
                < limit_error(current, measured, right, knee, cubic)):
            high = right
        else:
            low = left
    return np.sqrt(low * high), knee, cubic


# ----------------------------------------------------------------------------
# Wiring capacitance by model node
# ----------------------------------------------------------------------------
def wiring_parameters(capacitors):
    """c_wire_* of the model from {(net, net): farad} of the core netlist.

    A pair that the model has no element for is split to ground at both ends,
    so no capacitance is dropped. Both halves are averaged.
    """
    names = ["in", "gate", "source", "drain", "cascode", "out"]
    sums = {f"c_wire_{name}": 0.0 for name in names}
    for a, b in sorted(WITHIN):
        sums[f"c_wire_{a}_{b}"] = 0.0
    for a, b in sorted(ACROSS):
        sums[f"c_wire_{ACROSS_NAMES.get((a, b), f'{a}_{b}')}"] = 0.0

    def place(net):
        for side, nets in HALVES.items():
            if net in nets:
                return side, nets[net]
        return None, None

    def ordered(a, b, known):
        return (b, a) if (b, a) in known else (a, b)

    for (net_a, net_b), value in capacitors.items():
        side_a, node_a = place(net_a)
        side_b, node_b = place(net_b)
        if node_a is None and node_b is None:
            continue
        if node_a is None or node_b is None:
            node = node_a or node_b
            sums[f"c_wire_{node}"] += value / 2
            continue
        known = WITHIN if side_a == side_b else ACROSS
        pair = ordered(node_a, node_b, known)
        if side_a == side_b and pair in WITHIN:
            sums[f"c_wire_{pair[0]}_{pair[1]}"] += value / 2
        elif side_a != side_b and pair in ACROSS:
            name = ACROSS_NAMES.get(pair, f"{pair[0]}_{pair[1]}")
            share = 1.0 if pair[0] == pair[1] else 0.5
            sums[f"c_wire_{name}"] += value * share
        else:
            sums[f"c_wire_{node_a}"] += value / 2
            sums[f"c_wire_{node_b}"] += value / 2
    return sums


# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------
def fit_m1(folder):
    """Input-stage parameters from the m1 bench's tables in FOLDER."""
    folder = Path(folder)
    op = read_table(folder / "m1_op.txt", 2)
    i_drain = op[0, 1]

    scale, vectors = read_vectors(folder / "m1_y.txt", 9, complex_values=True)
    index = int(np.argmin(np.abs(scale - F0)))
    if abs(scale[index] - F0) > 1e-6 * F0:
        raise MeasureError(f"{folder / 'm1_y.txt'}: no point at 2.45 GHz")
    columns = {}
    for number, vector in enumerate(vectors):
        current, driven = M1_TERMINALS[number % 3], M1_TERMINALS[number // 3]
        columns[current, driven] = vector
    matrix = np.array([[columns[row, column][index] for column in M1_TERMINALS]
                       for row in M1_TERMINALS])
    r_gate, _, c_gate = series_rlc(scale, 1 / columns["g", "g"])

    parameters = {"r_gate": r_gate, "c_gate_total": c_gate, "i_drain": i_drain}
    parameters.update(m1_elements(matrix, r_gate))

    gate, current = read_vectors(folder / "m1_dc.txt", 1)
    bias = read_table(folder / "m1_op.txt", 2)[0, 0]
    parameters["gm1"], parameters["gm2"], parameters["gm3"] = \
        transconductance(gate, current[0], bias)

    y_cin, y_cn, y_feed = at_frequency(folder / "passives_y.txt", 3)
    parameters["c_in"] = y_cin.imag / OMEGA
    parameters["c_n"] = y_cn.imag / OMEGA
    parameters["r_feed"] = 1 / y_feed.real
    parameters["c_feed"] = y_feed.imag / OMEGA
    for name in ("c_in", "c_n", "r_feed", "r_gate", "gm1"):
        if parameters[name] <= 0:
            raise MeasureError(f"{folder}: {name} = {parameters[name]:g} is not positive")
    parameters["delay_m1"] = DELAY_M1
    parameters["g_delay"], added = delayed_current(parameters["c_moving"], DELAY_M1)
    parameters["gmb"] = parameters["gmb_rf"] + parameters["gm_rf"] - parameters["gm1"] + added
    return parameters


def fit_output(folder, mode):
    """Cascode, tank and output-limit parameters of one range."""
    folder = Path(folder)
    op = read_table(folder / "output_op.txt", 4)
    i_cascode, i_out = abs(op[0, 1]), abs(op[0, 3])
    y_cc, y_oc, y_co, y_oo = at_frequency(folder / "trio_y.txt", 4)
    try:
        parameters = cascode_elements(y_cc, y_oc, y_co, y_oo, mode)
    except MeasureError as error:
        raise MeasureError(f"{folder / 'trio_y.txt'}: {error}") from None
    parameters[f"share_{mode}"] = i_out / i_cascode
    parameters[f"split_{mode}"] = abs(y_oc / y_cc)

    frequency, (impedance,) = read_vectors(folder / "tank_z.txt", 1, complex_values=True)
    parameters["r_tank"], parameters["l_tank"], parameters["c_tank"] = \
        parallel_rlc(frequency, impedance)

    # The linear tank current of each step is g_oc times the cascode node's
    # fundamental at the smallest step, scaled by the M1 current into a held
    # cascode node. The node itself swings wider once the cascodes lose
    # headroom, so its fundamental at a large step would overstate the
    # current. The held copy carries M1's own compression, which the model
    # makes from gm2 and gm3, so the limit is fitted to the rest alone.
    amplitudes, smallest, outputs, drains = [], [], [], []
    for path in folder.glob("tone_*.txt"):
        amplitudes.append(step_amplitude(path))
        time, (signal, cascode, drain) = read_vectors(path, 3)
        outputs.append(fundamental(time, signal) / 2)
        smallest.append(abs(y_oc.real) * fundamental(time, cascode) / 2)
        drains.append(fundamental(time, drain))
    if len(amplitudes) < 3:
        raise MeasureError(f"{folder}: fewer than three tone_*.txt")
    order = np.argsort(amplitudes)
    amplitudes = np.array(amplitudes)[order]
    outputs = np.array(outputs)[order]
    drains = np.array(drains)[order]
    currents = smallest[order[0]] * drains / drains[0]

    (parameters[f"i_limit_{mode}"], parameters[f"knee_{mode}"],
     parameters[f"cubic_{mode}"]) = output_limit(currents, outputs)
    parameters[f"compression_{mode}_db"] = 20 * np.log10(
        (outputs[-1] / amplitudes[-1]) / (outputs[0] / amplitudes[0]))
    parameters[f"drain_compression_{mode}_db"] = 20 * np.log10(
        (drains[-1] / amplitudes[-1]) / (drains[0] / amplitudes[0]))
    return parameters


def step_amplitude(path):
    """Gate amplitude of a stepped tone, from its file name (tone_35m.txt)."""
    try:
        return spice_number(path.stem.split("_", 1)[1])
    except (IndexError, MeasureError):
        raise MeasureError(f"{path}: no amplitude in the name") from None
