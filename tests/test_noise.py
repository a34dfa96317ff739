# ============================================================================
# test_noise.py  noise figure of a matched 6 dB pad
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import noise, sparams
from lagstep_lna.tables import MeasureError, read_vectors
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


# ----------------------------------------------------------------------------
# Shares of each device
# ----------------------------------------------------------------------------
def test_divider_shares(ngspice):
    # Each resistor's noise reaches the output through the other one's
    # share of the divider, so 1k over 3k splits the power 3 to 1.
    folder = ngspice((CASES / "divider_noise.sp").read_text())
    sources, total = noise.read_contributions(folder / "noise_devices.txt")
    shares = noise.noise_shares(sources, total)
    assert shares["bondwire"] == pytest.approx(75.0, abs=0.01)
    assert shares["other"] == pytest.approx(25.0, abs=0.01)
    assert sum(shares.values()) == pytest.approx(100.0, abs=0.01)


@pytest.mark.parametrize("first, second", [(3e-9, 4e-9), (4e-9, 3e-9)])
def test_shares_of_parts_listing(tmp_path, first, second):
    listing = tmp_path / "noise_devices.txt"
    listing.write_text(
        "frequency = 2.45e+09\n"
        f"onoise_n.xdut.xcore.xm1p.nsg13_lv_nmos = {first}\n"
        f"onoise_n.xdut.xcore.xm1p.nsg13_lv_nmos_idid = {first}\n"
        f"onoise_n.xdut.xcore.xm1p.nsg13_lv_nmos_flicker = 0\n"
        f"onoise_n.xdut.xcore.x123.nr1 = {second}\n"
        f"onoise_n.xdut.xcore.x123.nr1_body thermal noise = {second}\n"
        f"onoise_spectrum = {np.hypot(first, second)}\n")
    shares = noise.noise_shares(*noise.read_contributions(listing))
    assert shares["m1"] == pytest.approx(100 * first**2 / (first**2 + second**2))
    assert shares["gate_feed"] == pytest.approx(100 * second**2 / (first**2 + second**2))


def test_incomplete_listing_fails(tmp_path):
    listing = tmp_path / "noise_devices.txt"
    listing.write_text("onoise_rbwp = 3e-9\nonoise_rbwp_thermal = 3e-9\nonoise_spectrum = 5e-9\n")
    with pytest.raises(MeasureError, match="adds to"):
        noise.noise_shares(*noise.read_contributions(listing))


def test_garbled_listing_fails(tmp_path):
    listing = tmp_path / "noise_devices.txt"
    listing.write_text("onoise_rbwp = 3e-9\nonoise_spectrum 5e-9\n")
    with pytest.raises(MeasureError, match="noise_devices.txt:2"):
        noise.read_contributions(listing)
    with pytest.raises(MeasureError, match="missing"):
        noise.read_contributions(tmp_path / "absent.txt")
