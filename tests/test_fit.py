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
@pytest.mark.parametrize("gm3", [0.068, -0.068])
def test_cubic_transconductance_fitted_back(gm3):
    bias, gm1 = 0.614, 36.7e-3
    gate = np.arange(bias - 0.1, bias + 0.1001, 0.002)
    offset = gate - bias
    current = 3.64e-3 + gm1 * offset + 0.12 * offset ** 2 + gm3 * offset ** 3
    fitted_gm1, fitted_gm3 = fit.transconductance(gate, current, bias)
    assert fitted_gm1 == pytest.approx(gm1, rel=1e-3)
    assert fitted_gm3 == pytest.approx(gm3, rel=1e-3)


def test_transconductance_needs_points_about_the_bias():
    gate = np.linspace(0.0, 0.3, 61)
    with pytest.raises(MeasureError, match="too few points"):
        fit.transconductance(gate, gate * 1e-3, bias=0.614)


# ----------------------------------------------------------------------------
# M1 elements
# ----------------------------------------------------------------------------
def test_m1_elements_from_a_known_device():
    omega = 2 * np.pi * fit.F0
    cgs, cgd, cgb, cdb, csb = 124e-15, 75e-15, 3e-15, 40e-15, 30e-15
    gm, gds, gmb, r_gate = 36.7e-3, 3.1e-3, 3.0e-3, 41.5
    inner = np.zeros((3, 3), complex)
    inner[0] = 1j * omega * np.array([cgs + cgd + cgb, -cgd, -cgs])
    inner[1] = [gm - 1j * omega * cgd, gds + 1j * omega * (cgd + cdb), -(gm + gds + gmb)]
    inner[2] = [-gm - 1j * omega * cgs, -gds, gm + gds + gmb + 1j * omega * (cgs + csb)]
    impedance = np.linalg.inv(inner)
    impedance[0, 0] += r_gate
    outer = np.linalg.inv(impedance)

    elements = fit.m1_elements(outer, r_gate)
    assert elements["c_gs"] == pytest.approx(cgs, rel=1e-6)
    assert elements["c_gd"] == pytest.approx(cgd, rel=1e-6)
    assert elements["c_gb"] == pytest.approx(cgb, rel=1e-6)
    assert elements["gm_rf"] == pytest.approx(gm, rel=1e-6)
    assert elements["gds"] == pytest.approx(gds, rel=1e-6)
    assert elements["gmb_rf"] == pytest.approx(gmb, rel=1e-6)
    assert elements["c_dd"] == pytest.approx(cgd + cdb, rel=1e-6)


# ----------------------------------------------------------------------------
# Output limit
# ----------------------------------------------------------------------------
def test_fundamental_of_a_known_tone():
    time = np.arange(0, 7e-9, 5e-12)
    signal = 0.3 * np.sin(2 * np.pi * fit.F0 * time + 0.4) + 0.05 * np.sin(4 * np.pi * fit.F0 * time)
    assert fit.fundamental(time, signal) == pytest.approx(0.3, rel=1e-3)


@pytest.mark.parametrize("order", [1, 2])
def test_output_limit_fitted_back(order):
    limit = 3.7e-3
    current = np.array([0.07, 0.37, 0.73, 1.3, 1.8, 2.6, 3.7]) * 1e-3
    output = 300.0 * current * fit.describing_gain(current / limit, order)
    fitted, knee = fit.output_limit(current, output)
    assert knee == order
    assert fitted == pytest.approx(limit, rel=0.01)


def test_output_limit_in_either_order_of_steps():
    limit = 3.7e-3
    current = np.array([3.7, 0.07, 1.8, 0.37, 2.6, 0.73, 1.3]) * 1e-3
    output = 300.0 * current * fit.describing_gain(current / limit, 2)
    assert fit.output_limit(current, output)[0] == pytest.approx(limit, rel=0.01)


def test_output_limit_without_compression():
    current = np.array([0.1, 0.5, 1.0]) * 1e-3
    limit, knee = fit.output_limit(current, 300.0 * current)
    assert limit == pytest.approx(30e-3)
    assert knee == 1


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
