# ============================================================================
# test_extracted.py  finger merge of Magic's extraction
# ============================================================================
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
import extracted  # noqa: E402
import wiring  # noqa: E402

SCHEMATIC = CASES / "pair_schematic.spice"
MAGIC = CASES / "pair_magic.spice"
MAGIC_RC = CASES / "pair_magic_rc.spice"


def merged_cards(text):
    return {card.split()[0]: card for card in text.splitlines() if card.startswith("XM")}


def body(text):
    return [card for card in text.splitlines() if card and not card.startswith("*")]


# ----------------------------------------------------------------------------
# Capacitance-only extraction
# ----------------------------------------------------------------------------
def test_fingers_merge_into_schematic_devices():
    cards = merged_cards(extracted.merge(SCHEMATIC, MAGIC, "pair"))
    assert "w=8.88u" in cards["XMA"] and "ng=2" in cards["XMA"]
    assert "rfmode=1" in cards["XMA"] and "pre_layout=1" in cards["XMA"]
    assert cards["XMA"].split()[1:4] == ["a", "g", "vss"]
    assert "ng=1" in cards["XMB"] and "rfmode" not in cards["XMB"]


def test_areas_follow_the_schematic_drain():
    # X0 has its drain on a and X1 its source, so X1's as is drain area
    cards = merged_cards(extracted.merge(SCHEMATIC, MAGIC, "pair"))
    assert "ad=1.6872p" in cards["XMA"] and "as=1p" in cards["XMA"]
    assert "pd=9.64u" in cards["XMA"] and "ps=6u" in cards["XMA"]


def test_capacitance_and_dummies_kept_at_pre_layout_0():
    text = extracted.merge(SCHEMATIC, MAGIC, "pair", pre_layout=0)
    assert "Cw0 a g 2.5e-15" in text and "Cw1 g vss 1.5e-14" in text
    assert "X4 a b cap_cmim" in text and "X3 vss vss vss vss" in text
    assert "pre_layout=0" in merged_cards(text)["XMA"]
    assert extracted.wiring(MAGIC, "pair") == pytest.approx({"a": 2.5, "g": 17.5, "vss": 15.0})


def test_gate_edge_capacitance_dropped_at_pre_layout_1():
    cards = body(extracted.merge(SCHEMATIC, MAGIC, "pair"))
    assert not any(card.startswith("Cw") for card in cards)


def test_width_off_by_a_finger_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text("\n".join(line for line in MAGIC.read_text().splitlines()
                               if not line.startswith("X1 ")))
    with pytest.raises(ValueError, match="XMA"):
        extracted.merge(SCHEMATIC, short, "pair")


# ----------------------------------------------------------------------------
# Resistance extraction
# ----------------------------------------------------------------------------
def test_fingers_tied_at_their_joined_pieces():
    cards = merged_cards(extracted.merge(SCHEMATIC, MAGIC_RC, "pair"))
    assert cards["XMA"].split()[1:5] == ["a__XMA_d", "g__XMA_g", "vss__XMA_s", "vss__t2"]
    assert cards["XMB"].split()[1:5] == ["b", "g__t2", "vss__t3", "vss__t3"]
    assert "ad=1.6872p" in cards["XMA"] and "as=1p" in cards["XMA"]


def test_tie_resistance_equals_fingers_joined(tmp_path):
    output = tmp_path / "pair.spice"
    assert extracted.main([str(SCHEMATIC), str(MAGIC_RC), str(output), "--cell", "pair"]) == 0
    network = wiring.network(wiring.cards(output, "pair"))
    assert wiring.resistance(network, {"a"}, {"a__XMA_d"}) == pytest.approx(6.0)
    assert wiring.resistance(network, {"g"}, {"g__XMA_g"}) == pytest.approx(2.5)
    assert wiring.resistance(network, {"vss"}, {"vss__XMA_s"}) == pytest.approx(2.0)

    magic = wiring.network(wiring.cards(MAGIC_RC, "pair"))
    assert wiring.resistance(magic, {"a"}, {"a__t0", "a__t1"}) == pytest.approx(6.0)


def test_network_inside_a_terminal_and_gate_edge_left_out():
    text = extracted.merge(SCHEMATIC, MAGIC_RC, "pair")
    names = {card.split()[0] for card in body(text)}
    assert {"Ra1", "Ra2", "Ra3", "Ra5", "Rs4", "Cw2"} <= names
    assert not names & {"Ra4", "Cw3", "Cw0", "Cw1"}
    assert "Cw0" in extracted.merge(SCHEMATIC, MAGIC_RC, "pair", pre_layout=0)


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("old, new, message", [
    ("w=4u", "w=four", "not a number"),
    ("Ra1 a a__n0 1", "Ra1 a a__n0 one", "not a number"),
    ("Ra1 a a__n0 1", "Ra1 a a__n0", "short card"),
    ("Cw2 a__t2 b 1e-15", "garbled line", "unknown kind"),
    ("X0 a__t0", "X0 c__t0", "no schematic device"),
    (".ends", "", "no subcircuit"),
])
def test_garbled_rc_input_fails(tmp_path, old, new, message):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(MAGIC_RC.read_text().replace(old, new, 1))
    with pytest.raises(ValueError, match=message):
        extracted.merge(SCHEMATIC, garbled, "pair")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="no subcircuit"):
        extracted.merge(SCHEMATIC, MAGIC, "other")
    assert extracted.main([str(SCHEMATIC), str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
    assert not (tmp_path / "out").exists()
