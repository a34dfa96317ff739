# ============================================================================
# test_wiring.py  port-to-device resistance of an rc extraction
# ============================================================================
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
import wiring  # noqa: E402

SCHEMATIC = CASES / "wiring_schematic.spice"
MAGIC = CASES / "wiring_magic.spice"


def rows(column=3):
    return {row[:3]: row[column] for row in wiring.table(SCHEMATIC, MAGIC, "cell")}


def test_ladder_and_parallel_paths():
    found = rows()
    assert found[("srcp", "XMP", 2)] == pytest.approx(1.0)
    assert found[("srcn", "XMN", 2)] == pytest.approx(1.0)
    assert found[("drp", "XMP", 0)] == pytest.approx(0.0)
    assert found[("outp", "XCTP", 0)] == pytest.approx(0.5)


def test_halves_and_tank_return():
    found = rows()
    assert found[("casp", "XMCP", 2)] == pytest.approx(3.0)
    assert found[("casn", "XMCN", 2)] == pytest.approx(3.2)
    assert found[("vss", "XCTN-XCTP", 1)] == pytest.approx(4.0)
    assert found[("vss", "XCTP", 1)] == pytest.approx(2.0)


def test_gate_lines_from_the_input_capacitor():
    found = rows()
    assert found[("gp", "XMP", 1)] == pytest.approx(4.0)
    assert found[("gn", "XMN", 1)] == pytest.approx(6.0)


def test_fingers_sharing_the_current():
    shared = rows(column=4)
    assert shared[("srcp", "XMP", 2)] == pytest.approx(1.5)
    assert shared[("srcn", "XMN", 2)] == pytest.approx(1.0)
    assert shared[("outp", "all", -1)] is None


def test_unequal_shares_in_both_orders():
    network = [("p", "n1", 1.0), ("n1", "n2", 2.0)]
    assert wiring.shared(network, {"p"}, {"n1": 3, "n2": 1}) == pytest.approx(1.125)
    assert wiring.shared(network, {"p"}, {"n1": 1, "n2": 3}) == pytest.approx(2.125)
    assert wiring.shared(network, {"p"}, {"p": 1}) == pytest.approx(0.0)


def test_share_on_an_open_piece_fails():
    with pytest.raises(ValueError, match="no resistor path"):
        wiring.shared([("p", "n1", 1.0), ("n2", "n3", 1.0)], {"p"}, {"n1": 1, "n3": 1})


def test_resistance_of_a_single_path():
    network = [("a", "b", 2.0), ("b", "c", 3.0), ("b", "c", 6.0)]
    assert wiring.resistance(network, {"a"}, {"c"}) == pytest.approx(4.0)
    assert wiring.resistance(network, {"c"}, {"a"}) == pytest.approx(4.0)


def test_open_path_fails():
    with pytest.raises(ValueError, match="no resistor path"):
        wiring.resistance([("a", "b", 1.0), ("c", "d", 1.0)], {"a"}, {"d"})


def test_missing_net_fails(tmp_path):
    cut = tmp_path / "cut.spice"
    cut.write_text("\n".join(line for line in MAGIC.read_text().splitlines()
                             if not line.startswith(("X1 ", "X2 "))))
    with pytest.raises(ValueError, match="no device terminal on drp"):
        wiring.table(SCHEMATIC, cut, "cell")


def test_garbled_resistor_fails(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(MAGIC.read_text().replace("Ra srcp srcp__n1 1", "Ra srcp srcp__n1 one"))
    with pytest.raises(ValueError, match="not a resistance"):
        wiring.table(SCHEMATIC, garbled, "cell")


def test_budget_figures():
    budget = wiring.figures(wiring.table(SCHEMATIC, MAGIC, "cell"))
    assert budget["rf_path_max_ohm"] == pytest.approx(3.2)
    assert budget["rf_path_difference_ohm"] == pytest.approx(0.2)
    assert budget["tank_return_ohm"] == pytest.approx(4.0)


def test_budget_worst_half_in_both_orders(tmp_path):
    swapped = tmp_path / "swapped.spice"
    swapped.write_text(MAGIC.read_text().replace("Ri casp casp__n1 3", "Ri casp casp__n1 3.5"))
    budget = wiring.figures(wiring.table(SCHEMATIC, swapped, "cell"))
    assert budget["rf_path_max_ohm"] == pytest.approx(3.5)
    assert budget["rf_path_difference_ohm"] == pytest.approx(0.3)


def test_budget_without_tank_plates_fails():
    rows = [row for row in wiring.table(SCHEMATIC, MAGIC, "cell") if row[0] != "vss"]
    with pytest.raises(ValueError, match="plate-to-plate"):
        wiring.figures(rows)
