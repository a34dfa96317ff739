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


def rows():
    return {(net, device, position): value
            for net, device, position, value in wiring.table(SCHEMATIC, MAGIC, "cell")}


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
