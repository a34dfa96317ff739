# ============================================================================
# test_fit.py  model fit against networks with known answers
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import fit
from lagstep_lna.tables import MeasureError

FREQUENCY = np.linspace(2.2e9, 2.7e9, 51)
OMEGA = 2 * np.pi * FREQUENCY


def write_complex(path, scale, *vectors):
    rows = []
    for index, point in enumerate(scale):
        fields = []
        for vector in vectors:
            fields += [point, vector[index].real, vector[index].imag]
        rows.append(" ".join(f"{value:.12e}" for value in fields))
    path.write_text("\n".join(rows) + "\n")


# ----------------------------------------------------------------------------
# Network fits
# ----------------------------------------------------------------------------
def test_parallel_rlc_fitted_back():
    r, l, c = 460.0, 3.06e-9, 1.05e-12
    impedance = 1 / (1 / r + 1j * OMEGA * c + 1 / (1j * OMEGA * l))
    fitted = fit.parallel_rlc(FREQUENCY, impedance)
    assert fitted == pytest.approx((r, l, c), rel=0.01)


def test_parallel_rlc_rejects_a_series_network():
    impedance = 50 + 1j * OMEGA * 1e-9 + 1 / (1j * OMEGA * 1e-12)
    with pytest.raises(MeasureError, match="parallel RLC"):
        fit.parallel_rlc(FREQUENCY, impedance)


def test_series_rlc_fitted_back():
    r, l, c = 41.5, 0.2e-9, 199e-15
    impedance = r + 1j * OMEGA * l + 1 / (1j * OMEGA * c)
    fitted = fit.series_rlc(FREQUENCY, impedance)
    assert fitted == pytest.approx((r, l, c), rel=0.01)


def test_series_rlc_from_a_file(tmp_path):
    r, l, c = 41.5, 0.2e-9, 199e-15
    admittance = 1 / (r + 1j * OMEGA * l + 1 / (1j * OMEGA * c))
    path = tmp_path / "gate.txt"
    write_complex(path, FREQUENCY, admittance)
    frequency, (read,) = fit.read_vectors(path, 1, complex_values=True)
    assert fit.series_rlc(frequency, 1 / read) == pytest.approx((r, l, c), rel=0.01)


# ----------------------------------------------------------------------------
# Transconductance
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("gm2, gm3", [(0.12, 0.068), (-0.12, -0.068), (0.12, -0.068)])
def test_polynomial_transconductance_fitted_back(gm2, gm3):
    bias, gm1 = 0.614, 36.7e-3
    gate = np.arange(bias - 0.1, bias + 0.1001, 0.002)
    offset = gate - bias
    current = 3.64e-3 + gm1 * offset + gm2 * offset ** 2 + gm3 * offset ** 3
    fitted = fit.transconductance(gate, current, bias)
    assert fitted == pytest.approx((gm1, gm2, gm3), rel=1e-3)


def test_transconductance_needs_points_about_the_bias():
    gate = np.linspace(0.0, 0.3, 61)
    with pytest.raises(MeasureError, match="too few points"):
        fit.transconductance(gate, gate * 1e-3, bias=0.614)


# ----------------------------------------------------------------------------
# M1 elements
# ----------------------------------------------------------------------------
KNOWN_M1 = {"c_gs": 124e-15, "c_gd": 75e-15, "c_gb": 3e-15, "c_ds": 49e-15,
            "c_db": 25e-15, "c_sb": 32e-15, "c_moving": 131e-15,
            "gm_rf": 36.7e-3, "gds": 3.1e-3, "gmb_rf": 3.0e-3}


def known_m1_matrix(elements, r_gate=41.5, omega=2 * np.pi * fit.F0):
    """Outer Y-matrix (g, d, s) of a device built from its model elements."""
    e = elements
    capacitance = np.array([
        [e["c_gs"] + e["c_gd"] + e["c_gb"], -e["c_gd"], -e["c_gs"]],
        [-e["c_gd"], e["c_gd"] + e["c_ds"] + e["c_db"], -e["c_ds"] + e["c_moving"]],
        [-e["c_gs"], -e["c_ds"], e["c_gs"] + e["c_ds"] + e["c_sb"] - e["c_moving"]]])
    source = e["gm_rf"] + e["gds"] + e["gmb_rf"]
    conductance = np.array([[0, 0, 0],
                            [e["gm_rf"], e["gds"], -source],
                            [-e["gm_rf"], -e["gds"], source]])
    impedance = np.linalg.inv(conductance + 1j * omega * capacitance)
    impedance[0, 0] += r_gate
    return np.linalg.inv(impedance)


def test_m1_elements_from_a_known_device():
    elements = fit.m1_elements(known_m1_matrix(KNOWN_M1), 41.5)
    for name, value in KNOWN_M1.items():
        assert elements[name] == pytest.approx(value, rel=1e-6), name


def test_m1_drain_and_source_rows_are_not_swapped():
    # unequal drain and source elements, so a swapped row or sign shows
    known = dict(KNOWN_M1, c_db=10e-15, c_sb=60e-15, c_ds=20e-15)
    elements = fit.m1_elements(known_m1_matrix(known), 41.5)
    assert elements["c_db"] == pytest.approx(10e-15, rel=1e-6)
    assert elements["c_sb"] == pytest.approx(60e-15, rel=1e-6)
    assert elements["c_ds"] == pytest.approx(20e-15, rel=1e-6)
    assert elements["gmb_rf"] == pytest.approx(3.0e-3, rel=1e-6)


def test_m1_elements_refuse_a_negative_capacitor():
    known = dict(KNOWN_M1, c_sb=-99e-15)
    with pytest.raises(MeasureError, match="c_sb"):
        fit.m1_elements(known_m1_matrix(known), 41.5)


def test_delayed_current_matches_the_transcapacitance():
    moving, delay = 131e-15, 20e-12
    g_delay, added = fit.delayed_current(moving, delay)
    response = g_delay * (1 - 1 / (1 + 1j * fit.OMEGA * delay))
    assert response.imag == pytest.approx(fit.OMEGA * moving, rel=1e-9)
    assert response.real == pytest.approx(added, rel=1e-9)


# ----------------------------------------------------------------------------
# Cascode, tank and decap
# ----------------------------------------------------------------------------
def test_cascode_delay_and_reciprocal_part():
    omega = fit.OMEGA
    y_cc = 38.7e-3 + 1j * omega * 355e-15
    y_oc = -38.7e-3 * (1 - 1j * omega * 2.5e-12) + 1j * omega * -0.4e-15
    y_co = -1.42e-3 + 1j * omega * -0.4e-15
    y_oo = 1.42e-3 + 1j * omega * 111e-15
    elements = fit.cascode_elements(y_cc, y_oc, y_co, y_oo, "high")
    assert elements["delay_high"] == pytest.approx(2.5e-12, rel=1e-6)
    assert elements["c_co_high"] == pytest.approx(-0.4e-15, rel=1e-6)
    assert elements["g_oc_high"] == pytest.approx(-38.7e-3, rel=1e-6)


def test_cascode_that_does_not_conduct():
    with pytest.raises(MeasureError, match="does not conduct"):
        fit.cascode_elements(1e-3 + 0j, 1e-3 + 0j, 0j, 1e-3 + 0j, "low")


def test_tank_with_series_loss_fitted_back():
    l_series, r_series, r_parallel = 3.03e-9, 4.6, 20e3
    branch = 1 / (r_series + 1j * fit.OMEGA * l_series) + 1 / r_parallel
    l_tank, r_tank = -1 / (fit.OMEGA * branch.imag), 1 / branch.real
    assert fit.tank_with_series(r_tank, l_tank, r_series) == pytest.approx(
        (l_series, r_parallel), rel=1e-6)


def test_decoupling_fitted_back():
    frequency = np.geomspace(10e6, 20e9, 31)
    omega = 2 * np.pi * frequency
    admittance = 1j * omega * 10e-12 + 1 / (4.8 + 1 / (1j * omega * 20e-12))
    fitted = fit.decoupling(frequency, admittance)
    assert fitted["c_decap"] == pytest.approx(10e-12, rel=0.01)
    assert fitted["c_damp"] == pytest.approx(20e-12, rel=0.01)
    assert fitted["r_damp"] == pytest.approx(4.8, rel=0.01)


# ----------------------------------------------------------------------------
# Output limit
# ----------------------------------------------------------------------------
def test_fundamental_of_a_known_tone():
    time = np.arange(0, 7e-9, 5e-12)
    signal = 0.3 * np.sin(2 * np.pi * fit.F0 * time + 0.4) + 0.05 * np.sin(4 * np.pi * fit.F0 * time)
    assert fit.fundamental(time, signal) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("order, cubic", [(1, 0.0), (2, 0.0), (2, 0.5), (3, 1.0)])
def test_output_limit_fitted_back(order, cubic):
    limit = 3.7e-3
    current = np.array([0.07, 0.37, 0.73, 1.3, 1.8, 2.6, 3.7]) * 1e-3
    output = 300.0 * current * fit.describing_gain(current / limit, order, cubic)
    fitted, knee, weight = fit.output_limit(current, output)
    assert knee == order
    assert weight == pytest.approx(cubic)
    assert fitted == pytest.approx(limit, rel=0.01)


def test_output_limit_in_either_order_of_steps():
    limit = 3.7e-3
    current = np.array([3.7, 0.07, 1.8, 0.37, 2.6, 0.73, 1.3]) * 1e-3
    output = 300.0 * current * fit.describing_gain(current / limit, 2)
    assert fit.output_limit(current, output)[0] == pytest.approx(limit, rel=0.01)


def test_output_limit_without_compression():
    current = np.array([0.1, 0.5, 1.0]) * 1e-3
    limit, knee, cubic = fit.output_limit(current, 300.0 * current)
    assert limit == pytest.approx(30e-3)
    assert (knee, cubic) == (1, 0.0)


@pytest.mark.parametrize("order", [2, 3])
def test_limit_with_a_cubic_term_compresses_as_the_square(order):
    # third-order slope: half the level, a quarter of the compression
    small, large = 1 - fit.describing_gain(np.array([0.05, 0.1]), order, 0.5)
    assert large / small == pytest.approx(4.0, rel=0.02)


# ----------------------------------------------------------------------------
# Wiring
# ----------------------------------------------------------------------------
def test_wiring_by_model_node():
    capacitors = {("drp", "srcp"): 19e-15, ("drn", "srcn"): 17e-15,
                  ("gp", "vss"): 20e-15, ("gn", "vss"): 22e-15,
                  ("drn", "gp"): 1e-15, ("drp", "gn"): 3e-15,
                  ("drp", "drn"): 4e-15, ("casp", "drn"): 2e-15,
                  ("vcas", "vdd"): 1e-12}
    wiring = fit.wiring_parameters(capacitors)
    assert wiring["c_wire_drain_source"] == pytest.approx(18e-15)
    assert wiring["c_wire_gate"] == pytest.approx(21e-15)
    assert wiring["c_wire_gate_drain_cross"] == pytest.approx(2e-15)
    assert wiring["c_wire_drain_drain"] == pytest.approx(4e-15)
    # a pair without an element of its own lands on ground at both ends
    assert wiring["c_wire_cascode"] == pytest.approx(1e-15)
    assert wiring["c_wire_drain"] == pytest.approx(1e-15)
    assert sum(wiring.values()) < 100e-15


# ----------------------------------------------------------------------------
# Runs that are missing or garbled
# ----------------------------------------------------------------------------
def test_missing_run_names_the_file(tmp_path):
    with pytest.raises(MeasureError, match="m1_op.txt: missing"):
        fit.fit_m1(tmp_path)


def test_garbled_run_names_the_file(tmp_path):
    (tmp_path / "m1_op.txt").write_text(" 6.14e-01  3.64e-03\n")
    (tmp_path / "m1_y.txt").write_text(" 2.45e+09  3.9e-04 garbled\n")
    with pytest.raises(MeasureError, match="m1_y.txt"):
        fit.fit_m1(tmp_path)


def test_operating_point_with_a_column_short(tmp_path):
    path = tmp_path / "op_high.txt"
    path.write_text(" ".join(["0 0.5"] * (len(fit.OPERATING_POINT) - 1)) + "\n")
    with pytest.raises(MeasureError, match="op_high.txt"):
        fit.read_operating_point(path)


def test_tank_run_not_at_the_centre(tmp_path):
    path = tmp_path / "trio_y.txt"
    write_complex(path, [2.0e9], *[np.array([1e-3 + 1e-3j])] * 4)
    with pytest.raises(MeasureError, match="trio_y.txt: no point at"):
        fit.at_frequency(path, 4)


# ----------------------------------------------------------------------------
# Whole block runs from synthetic tables
# ----------------------------------------------------------------------------
def write_real(path, scale, *vectors):
    rows = [" ".join(f"{value:.12e}" for vector in vectors for value in (point, vector[index]))
            for index, point in enumerate(scale)]
    path.write_text("\n".join(rows) + "\n")


def test_fit_m1_from_known_tables(tmp_path):
    bias, gm1, gm2, gm3 = 0.614, 36.0e-3, 0.12, 0.068
    frequency = np.linspace(2.2e9, 2.7e9, 11)
    matrices = [known_m1_matrix(KNOWN_M1, 41.5, 2 * np.pi * f) for f in frequency]
    terminals = fit.M1_TERMINALS
    vectors = [np.array([matrix[terminals.index(current), terminals.index(driven)]
                         for matrix in matrices])
               for driven in terminals for current in terminals]
    write_complex(tmp_path / "m1_y.txt", frequency, *vectors)
    (tmp_path / "m1_op.txt").write_text(f"{bias:.6e} 3.64e-03\n")
    gate = np.arange(bias - 0.1, bias + 0.1001, 0.002)
    offset = gate - bias
    write_real(tmp_path / "m1_dc.txt", gate,
               3.64e-3 + gm1 * offset + gm2 * offset ** 2 + gm3 * offset ** 3)
    omega = 2 * np.pi * frequency
    write_complex(tmp_path / "passives_y.txt", frequency, 1j * omega * 2.4e-12,
                  1j * omega * 9.8e-15, 1 / 25.5e3 + 1j * omega * 2.4e-15)

    parameters = fit.fit_m1(tmp_path)
    expected = {"r_gate": 41.5, "i_drain": 3.64e-3, "gm1": gm1, "gm2": gm2, "gm3": gm3,
                "c_in": 2.4e-12, "c_n": 9.8e-15, "r_feed": 25.5e3, "c_feed": 2.4e-15}
    expected.update({name: KNOWN_M1[name] for name in
                     ("c_gs", "c_gd", "c_gb", "c_ds", "c_db", "c_sb", "gds")})
    for name, value in expected.items():
        assert parameters[name] == pytest.approx(value, rel=1e-3), name
    # gmb gives back the RF gm above the DC gm1 and the share of the delayed current
    _, added = fit.delayed_current(KNOWN_M1["c_moving"], fit.DELAY_M1)
    assert parameters["gmb"] == pytest.approx(3.0e-3 + 0.7e-3 + added, rel=1e-3)
    assert parameters["g_delay"] > 0


def write_output_run(folder, limit, knee, cubic, share, drain_drop):
    """Output bench tables of one range with a known limit, a tank current
    split SHARE and M1 compressing by DRAIN_DROP times the square of the step."""
    folder.mkdir()
    omega = fit.OMEGA
    g_oc = -38.7e-3 * share
    (folder / "output_op.txt").write_text(f"0 3.64e-03 0 {-3.64e-3 * share:.6e}\n")
    write_complex(folder / "trio_y.txt", [fit.F0], *[np.array([value]) for value in (
        38.7e-3 + 1j * omega * 355e-15, g_oc * (1 - 1j * omega * 2.5e-12),
        -1.42e-3 + 0j, 1.42e-3 + 1j * omega * 111e-15)])
    frequency = np.linspace(2.2e9, 2.7e9, 51)
    w = 2 * np.pi * frequency
    write_complex(folder / "tank_z.txt", frequency,
                  1 / (1 / 458 + 1j * w * 1.05e-12 + 1 / (1j * w * 3.06e-9)))
    time = np.arange(0, 7.0408e-9, 5e-12)
    carrier = np.sin(2 * np.pi * fit.F0 * time)
    for name, step in (("2m", 2e-3), ("10m", 10e-3), ("35m", 35e-3), ("70m", 70e-3),
                       ("100m", 100e-3), ("140m", 140e-3), ("220m", 220e-3)):
        drain = 20e-3 * step * (1 - drain_drop * step ** 2)
        node = drain / 38.7e-3
        current = abs(g_oc) * node
        tank = fit.describing_gain(np.array([current / limit]), knee, cubic)[0] * current
        write_real(folder / f"tone_{name}.txt", time, 2 * 300 * tank * carrier,
                   2 * node * carrier, drain * carrier)


@pytest.mark.parametrize("mode, limit, knee, cubic, share", [
    ("high", 4.6e-3, 2, 0.2, 1.0), ("low", 1.2e-3, 1, 0.0, 0.25)])
def test_fit_output_from_known_tables(tmp_path, mode, limit, knee, cubic, share):
    folder = tmp_path / mode
    write_output_run(folder, limit, knee, cubic, share, drain_drop=1.5)
    parameters = fit.fit_output(folder, mode)
    assert parameters[f"i_limit_{mode}"] == pytest.approx(limit, rel=0.02)
    assert parameters[f"knee_{mode}"] == knee
    assert parameters[f"cubic_{mode}"] == pytest.approx(cubic)
    assert parameters[f"share_{mode}"] == pytest.approx(share, rel=1e-6)
    assert parameters[f"g_oc_{mode}"] == pytest.approx(-38.7e-3 * share, rel=1e-6)
    assert parameters[f"delay_{mode}"] == pytest.approx(2.5e-12, rel=1e-6)
    assert parameters["r_tank"] == pytest.approx(458, rel=0.01)


def test_fit_output_divides_out_the_input_stage(tmp_path):
    # the same limit behind a compressing M1 and behind a linear one
    write_output_run(tmp_path / "compressing", 4.6e-3, 2, 0.2, 1.0, drain_drop=3.0)
    write_output_run(tmp_path / "linear", 4.6e-3, 2, 0.2, 1.0, drain_drop=0.0)
    compressing = fit.fit_output(tmp_path / "compressing", "high")["i_limit_high"]
    linear = fit.fit_output(tmp_path / "linear", "high")["i_limit_high"]
    assert compressing == pytest.approx(linear, rel=0.02)


def test_fit_output_with_a_tone_file_short(tmp_path):
    write_output_run(tmp_path / "run", 4.6e-3, 2, 0.2, 1.0, drain_drop=1.5)
    path = tmp_path / "run" / "tone_70m.txt"
    path.write_text("\n".join(" ".join(line.split()[:4]) for line in path.read_text().splitlines()))
    with pytest.raises(MeasureError, match="tone_70m.txt"):
        fit.fit_output(tmp_path / "run", "high")
