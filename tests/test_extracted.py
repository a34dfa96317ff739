# ============================================================================
# test_extracted.py  finger merge of Magic's extraction
# ============================================================================
import sys

import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "layout"))
import extracted  # noqa: E402

SCHEMATIC = CASES / "pair_schematic.spice"
MAGIC = CASES / "pair_magic.spice"


def merged_cards(text):
    return {card.split()[0]: card for card in text.splitlines() if card.startswith("XM")}


def test_fingers_merge_into_schematic_devices():
    cards = merged_cards(extracted.merge(SCHEMATIC, MAGIC, "pair"))
    assert "w=8.88u" in cards["XMA"] and "ng=2" in cards["XMA"]
    assert "rfmode=1" in cards["XMA"] and "pre_layout=1" in cards["XMA"]
    assert "ad=1.3436p" in cards["XMA"] and "as=1.3436p" in cards["XMA"]
    assert cards["XMA"].split()[1:4] == ["a", "g", "vss"]
    assert "ng=1" in cards["XMB"] and "rfmode" not in cards["XMB"]


def test_capacitance_and_dummies_kept():
    text = extracted.merge(SCHEMATIC, MAGIC, "pair", pre_layout=0)
    assert "Cw0 a g 2.5e-15" in text and "Cw1 g vss 1.5e-14" in text
    assert "X4 a b cap_cmim" in text and "X3 vss vss vss vss" in text
    assert "pre_layout=0" in merged_cards(text)["XMA"]
    assert extracted.wiring(MAGIC, "pair") == pytest.approx({"a": 2.5, "g": 17.5, "vss": 15.0})


def test_width_off_by_a_finger_fails(tmp_path):
    short = tmp_path / "short.spice"
    short.write_text("\n".join(line for line in MAGIC.read_text().splitlines()
                               if not line.startswith("X1 ")))
    with pytest.raises(ValueError, match="XMA"):
        extracted.merge(SCHEMATIC, short, "pair")


def test_garbled_and_missing_inputs_fail(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(MAGIC.read_text().replace("w=4u", "w=four"))
    with pytest.raises(ValueError):
        extracted.merge(SCHEMATIC, garbled, "pair")
    with pytest.raises(ValueError, match="no subcircuit"):
        extracted.merge(SCHEMATIC, MAGIC, "other")
    assert extracted.main([str(SCHEMATIC), str(tmp_path / "none.spice"), str(tmp_path / "out")]) == 1
