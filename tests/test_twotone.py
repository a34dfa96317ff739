# ============================================================================
# test_twotone.py  third-order intercept of known nonlinearities
# ============================================================================
import shutil

import numpy as np
import pytest

from lagstep_lna import twotone
from lagstep_lna.tables import MeasureError

from conftest import CASES

LEVELS = (-40.0, -35.0, -30.0)
STEP = 5e-12
WINDOW = 100e-9


def half_emf(level_dbm):
    """Peak half EMF of one tone of the given available power."""
    return np.sqrt(2.0 * twotone.SOURCE_OHM * 1e-3 * 10.0 ** (level_dbm / 10.0))


def two_tones(level_dbm, step=STEP, length=WINDOW):
    time = np.arange(0.0, length + step / 2, step)
    amplitude = half_emf(level_dbm)
    emf = amplitude * sum(np.sin(2 * np.pi * f * time) for f in twotone.TONES)
    return time, emf


def cubic(a1, iip3_dbm):
    """y = a1*x + a3*x^3 whose intercept is iip3_dbm of one tone."""
    a3 = -4.0 * a1 / (3.0 * half_emf(iip3_dbm) ** 2)
    return lambda x: a1 * x + a3 * x ** 3


def levels_of(response, levels=LEVELS):
    rows = []
    for level in levels:
        time, emf = two_tones(level)
        rows.append(twotone.tone_levels(time, response(emf), emf, 0.0, WINDOW))
    return rows


def fit(rows):
    return twotone.intercept([row["input_dbm"] for row in rows],
                             [row["fundamental_dbm"] for row in rows],
                             [row["im3_dbm"] for row in rows])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("a1, iip3_dbm", [(20.0, -5.0), (5.0, 8.0)])
def test_cubic_intercept(a1, iip3_dbm):
    rows = levels_of(cubic(a1, iip3_dbm))
    value, slopes = fit(rows)
    assert value == pytest.approx(iip3_dbm, abs=0.2)
    assert slopes[0] == pytest.approx(1.0, abs=0.02)
    assert slopes[1] == pytest.approx(3.0, abs=0.02)


def test_expanding_cubic_reads_the_same():
    compressing = cubic(20.0, -5.0)
    expanding = lambda x: 2 * 20.0 * x - compressing(x)
    value, _ = fit(levels_of(expanding))
    assert value == pytest.approx(-5.0, abs=0.2)


def test_power_referral():
    rows = levels_of(cubic(20.0, -5.0))
    for level, row in zip(LEVELS, rows):
        assert row["input_dbm"] == pytest.approx(level, abs=0.01)
    lowest = rows[0]
    assert lowest["fundamental_dbm"] - lowest["input_dbm"] == pytest.approx(20 * np.log10(20.0), abs=0.02)


@pytest.mark.parametrize("lower, upper", [(3e-6, 1e-6), (1e-6, 3e-6)])
def test_stronger_product_is_taken(lower, upper):
    time, emf = two_tones(-40.0)
    low, high = twotone.PRODUCTS
    output = (10.0 * emf + lower * np.sin(2 * np.pi * low * time)
              + upper * np.sin(2 * np.pi * high * time))
    row = twotone.tone_levels(time, output, emf, 0.0, WINDOW)
    assert row["im3_dbm"] == pytest.approx(twotone.dbm(max(lower, upper)), abs=0.01)
    assert row["im3_lower_dbm"] == pytest.approx(twotone.dbm(lower), abs=0.01)
    assert row["im3_upper_dbm"] == pytest.approx(twotone.dbm(upper), abs=0.01)


def test_levels_in_any_order():
    rows = levels_of(cubic(20.0, -5.0), levels=(-30.0, -40.0, -35.0))
    value, _ = fit(rows)
    assert value == pytest.approx(-5.0, abs=0.2)


# ----------------------------------------------------------------------------
# Inputs that must be refused
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("length", [50e-9, 150e-9])
def test_window_not_whole_periods(length):
    time, emf = two_tones(-40.0, length=200e-9)
    with pytest.raises(MeasureError, match="whole number"):
        twotone.tone_levels(time, 10.0 * emf, emf, 0.0, length)


def test_two_periods_accepted():
    time, emf = two_tones(-40.0, length=200e-9)
    response = cubic(20.0, -5.0)
    row = twotone.tone_levels(time, response(emf), emf, 0.0, 200e-9)
    assert row["fundamental_dbm"] - row["input_dbm"] == pytest.approx(26.0, abs=0.1)


def test_too_few_samples():
    time, emf = two_tones(-40.0, step=50e-12)
    with pytest.raises(MeasureError, match="samples in the window"):
        twotone.tone_levels(time, 10.0 * emf, emf, 0.0, WINDOW)


def test_window_outside_run():
    time, emf = two_tones(-40.0)
    with pytest.raises(MeasureError, match="outside the run"):
        twotone.tone_levels(time, 10.0 * emf, emf, 10e-9, WINDOW)


def test_product_in_the_floor():
    time, emf = two_tones(-40.0)
    rng = np.random.default_rng(7)
    output = 10.0 * emf + 1e-4 * rng.standard_normal(time.size)
    with pytest.raises(MeasureError, match="floor"):
        twotone.tone_levels(time, output, emf, 0.0, WINDOW)


def test_clipped_signal_refused():
    limit = 20.0 * half_emf(-45.0)
    rows = levels_of(lambda x: np.clip(20.0 * x, -limit, limit))
    with pytest.raises(MeasureError, match=r"slopes .* expected near 1 and 3"):
        fit(rows)


def test_products_of_slope_one_refused():
    # Products that follow the tones, as a step-size error in the run would
    levels = np.array(LEVELS)
    with pytest.raises(MeasureError, match=r"slopes 1.000 .* and 1.000 "):
        twotone.intercept(levels, levels + 26.0, levels - 40.0)


def test_too_few_levels():
    rows = levels_of(cubic(20.0, -5.0), levels=(-40.0, -35.0))
    with pytest.raises(MeasureError, match="at least 3"):
        fit(rows)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="twotone_window.txt: missing"):
        twotone.read_run(tmp_path)


def test_garbled_file(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "garbled_twotone", folder)
    with pytest.raises(MeasureError, match=r"twotone.txt:2: "):
        twotone.read_run(folder)
