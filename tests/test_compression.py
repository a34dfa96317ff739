# ============================================================================
# test_compression.py  1 dB compression of a known gain curve
# ============================================================================
import numpy as np
import pytest

from lagstep_lna import compression
from lagstep_lna.tables import MeasureError


def test_interpolated_point():
    power = np.arange(-40.0, -5.0, 1.0)
    # Gain of 13 dB that falls 0.5 dB per dB beyond -20 dBm
    gain = 13.0 - 0.5 * np.maximum(power + 20.0, 0.0)
    assert compression.p1db(power, gain) == pytest.approx(-18.0, abs=1e-9)


def test_no_compression_fails():
    power = np.arange(-40.0, -30.0, 1.0)
    with pytest.raises(MeasureError):
        compression.p1db(power, np.full_like(power, 13.0))


def test_expansion_first_is_not_compression():
    power = np.arange(-40.0, -10.0, 1.0)
    gain = 13.0 + 0.3 * np.exp(-((power + 25.0) ** 2) / 4.0) - 0.5 * np.maximum(power + 16.0, 0.0)
    assert compression.p1db(power, gain) == pytest.approx(-14.0, abs=0.05)
