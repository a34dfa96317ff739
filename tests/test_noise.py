# ============================================================================
# test_noise.py  noise figure of a matched 6 dB pad
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import noise, sparams
from lagstep_lna.tables import read_vectors
from conftest import CASES, ROOT


@pytest.mark.parametrize("celsius", [16.85, -40.0, 105.0])
def test_pad_noise_figure(ngspice, celsius):
    text = (CASES / "pad_noise.sp").read_text()
    text = text.replace("SOURCE", str(ROOT / "benches" / "source.spice"))
    text = text.replace("TEMPERATURE", f"{celsius}")
    folder = ngspice(text)

    frequency, (inoise,) = read_vectors(folder / "noise.txt", 1)
    measured = noise.noise_figure_db(sparams.at(frequency, inoise, 2.45e9))

    kelvin = celsius + 273.15
    expected = 10 * np.log10(1 + 3 * kelvin / 290.0)
    assert measured == pytest.approx(expected, abs=0.05)


def test_pad_at_reference_temperature_reads_six_db():
    # A pad of power loss 4 at 290 K has F = 4
    inoise = np.sqrt(3 * 4 * noise.BOLTZMANN * noise.T0 * 100) / 2
    assert noise.noise_figure_db(inoise) == pytest.approx(6.0206, abs=1e-3)
