# ============================================================================
# test_sparams.py  mixed-mode reader against a closed-form RLC network
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import sparams
from conftest import CASES


@pytest.fixture
def rlc(ngspice):
    folder = ngspice((CASES / "rlc_4port.sp").read_text())
    return sparams.read_network(folder / "sp_case.txt")


def series_rlc(frequency):
    omega = 2 * np.pi * frequency
    return 20 + 1j * omega * 5e-9 + 1 / (1j * omega * 1e-12)


def test_differential_return_loss(rlc):
    differential, _ = sparams.mixed_mode(rlc)
    branch = series_rlc(rlc.f)
    # 100 ohm differential ports: each half sees its branch and 50 ohm
    expected = branch / (branch + 100)
    assert np.allclose(differential.s[:, 0, 0], expected, atol=1e-6)
    assert np.allclose(differential.z0, 100)


def test_common_mode_return_loss(rlc):
    _, common = sparams.mixed_mode(rlc)
    branch = series_rlc(rlc.f)
    # 25 ohm common-mode ports: the halves in parallel
    expected = ((branch + 50) / 2 - 25) / ((branch + 50) / 2 + 25)
    assert np.allclose(common.s[:, 0, 0], expected, atol=1e-6)
    assert np.allclose(common.z0, 25)


def test_transmission_sign_and_gain(rlc):
    differential, _ = sparams.mixed_mode(rlc)
    branch = series_rlc(rlc.f)
    expected = 100 / (branch + 100)
    assert np.allclose(differential.s[:, 1, 0], expected, atol=1e-6)

    # Open output: a series network passes the whole EMF, twice half of it
    assert np.allclose(sparams.open_voltage_gain(differential), 2.0, atol=1e-6)


def test_passive_network_is_stable(rlc):
    differential, _ = sparams.mixed_mode(rlc)
    k, delta = sparams.rollett(differential)
    s = differential.s
    expected_delta = np.abs(s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0])
    assert np.allclose(delta, expected_delta)
    assert np.all(k >= 1 - 1e-9)
    assert np.all(delta < 1)
