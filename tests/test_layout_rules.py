# ============================================================================
# test_layout_rules.py  latch-up reach and wide-line spacing on small GDS
# ============================================================================
import klayout.db as db
import pytest

from lagstep_lna import layout_rules
from lagstep_lna.tables import MeasureError


def um(value):
    return int(round(value * 1000))


def draw(tmp_path, shapes, name="case.gds", labels=()):
    """Write a GDS of (layer, x1, y1, x2, y2) boxes and (layer, text, x, y) labels in um, top cell 'top'."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, x1, y1, x2, y2 in shapes:
        index = layout.layer(*layer)
        top.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    for layer, text, x, y in labels:
        top.shapes(layout.layer(*layer)).insert(db.Text(text, um(x), um(y)))
    path = tmp_path / name
    layout.write(str(path))
    return path


def run(path):
    layout, cell = layout_rules.load(path, "top")
    return layout_rules.latchup(layout, cell), layout_rules.wide_spacing(layout, cell)


def n_active(x, y, width=2.0):
    return (layout_rules.ACTIV, x, y, x + width, y + 1.0)


def p_island(x, y):
    return [(layout_rules.ACTIV, x, y, x + 1.0, y + 1.0), (layout_rules.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]


def tie(x, y):
    """P+ island with one contact at its centre and Metal1 over it."""
    return p_island(x, y) + [(layout_rules.CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58),
                             (METAL1, x + 0.2, y + 0.2, x + 0.8, y + 0.8)]


def vss_label(x, y):
    """Label for the Metal1 of a tie placed at x, y."""
    return (METAL1_TEXT, "vss", x + 0.5, y + 0.5)


METAL1 = layout_rules.METALS["Metal1"]
METAL1_TEXT = (METAL1[0], layout_rules.TEXT_DATATYPE)
METAL2 = layout_rules.METALS["Metal2"]
METAL3 = layout_rules.METALS["Metal3"]
TOPMETAL2 = layout_rules.METALS["TopMetal2"]
VIA1 = layout_rules.VIAS[0]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_device_near_a_tie_passes(tmp_path):
    reach, _ = run(draw(tmp_path, [n_active(0, 0)] + tie(5, 0), labels=[vss_label(5, 0)]))
    assert reach == []


def test_device_far_from_a_tie_fails(tmp_path):
    reach, _ = run(draw(tmp_path, [n_active(0, 0)] + tie(30, 0), labels=[vss_label(30, 0)]))
    assert len(reach) == 1
    assert reach[0].value_um == pytest.approx(30.43, abs=0.05)


def test_long_device_with_far_end_uncovered_fails(tmp_path):
    # A 40 um strip whose left end is near the tie; its right part is not.
    shapes = [n_active(0, 0, width=40.0)] + tie(-3, 0)
    reach, _ = run(draw(tmp_path, shapes, labels=[vss_label(-3, 0)]))
    assert len(reach) == 1
    assert reach[0].value_um == pytest.approx(42.43, abs=0.05)


def test_device_inside_nwell_is_not_n_plus_in_substrate(tmp_path):
    shapes = [n_active(0, 0), (layout_rules.NWELL, -1, -1, 3, 2)]
    reach, _ = run(draw(tmp_path, shapes))
    assert reach == []


def test_no_tie_at_all_fails(tmp_path):
    reach, _ = run(draw(tmp_path, [n_active(0, 0)]))
    assert len(reach) == 1


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_farthest_patch_reported_in_either_order(tmp_path, order):
    devices = [n_active(40, 0), n_active(-50, 0)]
    shapes = [devices[k] for k in order] + tie(0, 0)
    reach, _ = run(draw(tmp_path, shapes, labels=[vss_label(0, 0)]))
    assert len(reach) == 2
    assert max(v.value_um for v in reach) == pytest.approx(50.43, abs=0.05)


# A device 5 um from a P+ island that is not a working tie, and 30 um from
# one that is. Only the far one may count.
NEAR_ISLANDS = {
    "no contact": p_island(5, 0) + [(METAL1, 5.2, 0.2, 5.8, 0.8)],
    "no Metal1": p_island(5, 0) + [(layout_rules.CONT, 5.42, 0.42, 5.58, 0.58)],
    "Metal1 not on vss": tie(5, 0),
}


@pytest.mark.parametrize("island", NEAR_ISLANDS.values(), ids=NEAR_ISLANDS.keys())
@pytest.mark.parametrize("island_first", [True, False])
def test_island_that_is_no_tie_does_not_count(tmp_path, island, island_first):
    rest = [n_active(0, 0)] + tie(30, 0)
    shapes = island + rest if island_first else rest + island
    reach, _ = run(draw(tmp_path, shapes, labels=[vss_label(30, 0)]))
    assert len(reach) == 1
    assert reach[0].value_um == pytest.approx(30.43, abs=0.05)


@pytest.mark.parametrize("island_first", [True, False])
def test_tie_on_vss_through_metal2_counts(tmp_path, island_first):
    # The near tie reaches the vss label only through Metal2 and two Via1.
    island = tie(5, 0) + [(VIA1, 5.405, 0.405, 5.595, 0.595), (METAL2, 5.2, 0.2, 30.8, 0.8),
                          (VIA1, 30.405, 0.405, 30.595, 0.595)]
    rest = [n_active(-14, 0)] + tie(30, 0)
    shapes = island + rest if island_first else rest + island
    reach, _ = run(draw(tmp_path, shapes, labels=[vss_label(30, 0)]))
    assert reach == []


def test_tie_without_a_vss_label_cannot_be_judged(tmp_path):
    path = draw(tmp_path, [n_active(0, 0)] + tie(5, 0))
    with pytest.raises(MeasureError):
        run(path)


# ----------------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------------
# Two lines, and the spacing violations they must give, in um
SPACING_CASES = {
    "narrow lines at minimum space": ([(METAL1, 0, 0, 0.3, 5), (METAL1, 0.5, 0, 0.8, 5)], []),
    "wide Metal1 too close": ([(METAL1, 0, 0, 0.4, 5), (METAL1, 0.6, 0, 0.8, 5)], [0.2]),
    "wide Metal1 at rule space": ([(METAL1, 0, 0, 0.4, 5), (METAL1, 0.62, 0, 0.82, 5)], []),
    "short run beside a wide line": ([(METAL1, 0, 0, 0.4, 5), (METAL1, 0.6, 0, 0.8, 1.0)], []),
    "wide Metal3 needs more than Metal1": ([(METAL3, 0, 0, 0.5, 5), (METAL3, 0.73, 0, 0.93, 5)], [0.23]),
}


@pytest.mark.parametrize("shapes, expected", SPACING_CASES.values(), ids=SPACING_CASES.keys())
def test_space_beside_wide_lines(tmp_path, shapes, expected):
    _, spacing = run(draw(tmp_path, shapes))
    assert sorted(v.value_um for v in spacing) == pytest.approx(expected)


def test_very_wide_line_needs_0_6_um(tmp_path):
    shapes = [(METAL3, 0, 0, 12, 20), (METAL3, 12.5, 0, 12.7, 20)]
    _, spacing = run(draw(tmp_path, shapes))
    rules = {v.rule for v in spacing}
    assert any("0.6" in rule for rule in rules)


def test_topmetal2_wide_long_run(tmp_path):
    close = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 10, 0, 12, 60)]
    far = [(TOPMETAL2, 0, 0, 6, 60), (TOPMETAL2, 11, 0, 13, 60)]
    _, spacing = run(draw(tmp_path, close, "close.gds"))
    assert len(spacing) == 1 and spacing[0].value_um == pytest.approx(4.0)
    _, spacing = run(draw(tmp_path, far, "far.gds"))
    assert spacing == []


# A 0.2 um line ending in a 0.6 um pad, flush on the side of a neighbour
# 0.23 um away. The run beside the pad is its own length.
def line_with_pad(pad_length):
    return [(METAL2, 0, 0, 0.2, 5), (METAL2, 0, 5, 0.6, 5 + pad_length),
            (METAL2, -0.43, 0, -0.23, 5 + pad_length)]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_line_ending_in_a_short_pad_passes(tmp_path, order):
    shapes = line_with_pad(0.6)
    _, spacing = run(draw(tmp_path, [shapes[k] for k in order]))
    assert spacing == []


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_line_ending_in_a_long_pad_fails(tmp_path, order):
    shapes = line_with_pad(2.0)
    _, spacing = run(draw(tmp_path, [shapes[k] for k in order]))
    assert [round(v.value_um, 3) for v in spacing] == [0.23]


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_closest_violation_in_either_order(tmp_path, order):
    lines = [(METAL1, -0.35, 0, -0.15, 5), (METAL1, 0, 0, 0.4, 5), (METAL1, 0.6, 0, 0.8, 5)]
    _, spacing = run(draw(tmp_path, [lines[k] for k in order]))
    assert sorted(round(v.value_um, 3) for v in spacing) == [0.15, 0.2]


# ----------------------------------------------------------------------------
# Inputs that must fail
# ----------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        layout_rules.load(tmp_path / "none.gds", "top")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"not a layout at all\n")
    with pytest.raises(MeasureError):
        layout_rules.load(path, "top")


def test_missing_cell_fails(tmp_path):
    path = draw(tmp_path, [(METAL1, 0, 0, 1, 1)])
    with pytest.raises(MeasureError):
        layout_rules.load(path, "lna_core")


def test_command_exit_codes(tmp_path):
    clean = draw(tmp_path, [n_active(0, 0)] + tie(5, 0), "clean.gds", [vss_label(5, 0)])
    dirty = draw(tmp_path, [n_active(0, 0)] + tie(40, 0), "dirty.gds", [vss_label(40, 0)])
    unlabelled = draw(tmp_path, [n_active(0, 0)] + tie(5, 0), "unlabelled.gds")
    assert layout_rules.main([str(clean), "top"]) == 0
    assert layout_rules.main([str(dirty), "top"]) == 1
    assert layout_rules.main([str(unlabelled), "top"]) == 2
    assert layout_rules.main([str(tmp_path / "none.gds"), "top"]) == 2


def test_ground_net_named_on_the_command_line(tmp_path):
    path = draw(tmp_path, [n_active(0, 0)] + tie(5, 0), labels=[(METAL1_TEXT, "gnd", 5.5, 0.5)])
    assert layout_rules.main([str(path), "top", "--ground", "gnd"]) == 0
    assert layout_rules.main([str(path), "top"]) == 2
