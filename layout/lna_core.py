# ============================================================================
# lna_core.py  draws the LNA core from the kit's PCells
# ============================================================================
# Run as: klayout -zz -r layout/lna_core.py (KLAYOUT_PATH on the kit's klayout)
import os

import pya

# ----------------------------------------------------------------------------
# Sizes, um
# ----------------------------------------------------------------------------
M1_FINGER     = 4.44     # one replica finger of the bias block
M1_LENGTH     = 0.13
M1_SEGMENT    = 18       # fingers per segment, two segments per half (ABBA)
CAS_FINGER    = 4.0      # unit finger, so M2:M3:M4 is exactly 1:3:3
CAS_LENGTH    = 0.26
M2_FINGERS    = 12
M34_SEGMENT   = 18       # M3 and M4 each in two segments per half
DUMMY_FINGERS = 2
CIN_SIDE      = 40.0     # 2.4 pF DC block
CTANK_SIDE    = 26.5     # tank capacitor
CN_SIDE       = 2.5      # neutralisation, an eighth of Cgd1
RFEED_WIDTH   = 0.5      # rppd gate feed body
RFEED_LENGTH  = 50.0

EDGE          = 63.0     # half width of the core, ports sit here
SEGMENT_GAP   = 0.6      # active to active between segments
LINK_GAP      = 0.8      # room for a Metal1 gate link between actives
CAS_Y         = 17.0     # bottom of the cascode actives

OUTPUT = os.path.join(os.environ.get("CORE_BUILD", "build/gds"), "lna_core.gds")

# ----------------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
    "tm1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0),
    "topvia1": (125, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS   = ["via1", "via2", "via3", "via4", "topvia1"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("lna_core")
index = {name: layout.layer(*number) for name, number in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def label(metal, text, x, y):
    number, _ = LAYERS[metal]
    pin = layout.layer(number, 2)
    top.shapes(pin).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def stack(x, y, lower, upper):
    """Via stack with square pads from metal `lower` to metal `upper`."""
    low, high = METALS.index(lower), METALS.index(upper)
    for level in range(low, high + 1):
        square(METALS[level], x, y, 0.82 if METALS[level] == "tm1" else 0.5)
    for level in range(low, high):
        if VIAS[level] == "topvia1":
            square("topvia1", x, y, 0.21)
            continue
        for dx in (-0.21, 0.21):
            for dy in (-0.21, 0.21):
                square(VIAS[level], x + dx, y + dy, 0.095)


def place(name, x, y, params):
    cell = layout.create_cell(name, "SG13_dev", params)
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


# ----------------------------------------------------------------------------
# Transistor segments
# ----------------------------------------------------------------------------
class Segment:
    """One nmos PCell instance with its gate bar, contacts and Metal1 strap."""

    def __init__(self, x, y, finger, length, fingers):
        self.x, self.y, self.finger, self.length, self.fingers = x, y, finger, length, fingers
        self.pitch = length + 0.38
        self.width = 0.3 + fingers * self.pitch
        self.right = x + self.width
        place("nmos", x, y, {"w": f"{finger * fingers:.2f}u", "l": f"{length}u", "ng": str(fingers)})
        self.bar = (x + 0.24, x + 0.34 + (fingers - 1) * self.pitch + length + 0.1)
        self.center = x + self.width / 2

    def stripe(self, k):
        return self.x + 0.15 + k * self.pitch

    def gate(self, end, left=None, right=None):
        """Poly bar, one contact a finger and a Metal1 strap at the bottom or top end."""
        if end == "bottom":
            bar, cont, strap = (-0.52, -0.15), (-0.43, -0.27), (-0.47, -0.23)
        else:
            w = self.finger
            bar, cont, strap = (w + 0.15, w + 0.52), (w + 0.27, w + 0.43), (w + 0.23, w + 0.47)
        box("poly", self.bar[0], self.y + bar[0], self.bar[1], self.y + bar[1])
        for k in range(self.fingers):
            xc = self.x + 0.34 + k * self.pitch + self.length / 2
            box("cont", xc - 0.08, self.y + cont[0], xc + 0.08, self.y + cont[1])
        x1 = self.bar[0] if left is None else left
        x2 = self.bar[1] if right is None else right
        box("m1", x1, self.y + strap[0], x2, self.y + strap[1])

    def tap(self, k, band):
        """Via1 from stripe k to the Metal2 band centred at height band."""
        xs, yb = self.stripe(k), self.y + band
        box("m1", xs - 0.145, yb - 0.155, xs + 0.145, yb + 0.155)
        square("via1", xs, yb, 0.095)

    def taps(self, source_band, drain_band):
        for k in range(self.fingers + 1):
            self.tap(k, source_band if k % 2 == 0 else drain_band)

    def tie(self, y_to):
        """Dummy: gate strap, sources and drains all joined and run to y_to."""
        self.gate("bottom", left=self.stripe(0) - 0.08, right=self.stripe(self.fingers) + 0.08)
        for k in range(self.fingers + 1):
            xs = self.stripe(k)
            box("m1", xs - 0.08, self.y - 0.47, xs + 0.08, self.y)
        if y_to < self.y:
            box("m1", self.center - 0.15, y_to, self.center + 0.15, self.y - 0.47)
        else:
            for k in range(self.fingers + 1):
                xs = self.stripe(k)
                box("m1", xs - 0.08, self.y + self.finger, xs + 0.08, y_to)


def mirrored(start, width, side):
    """Left x of a segment that spans [start, start + width] from the axis on side -1 or +1."""
    return start if side > 0 else -start - width


# ----------------------------------------------------------------------------
# Substrate ties
# ----------------------------------------------------------------------------
TAP_LOW  = -6.4
TAP_HIGH = CAS_Y + 5.5
place("ptap1", -22.5, TAP_LOW, {"w": "45u", "l": "1u"})
place("ptap1", -61.0, TAP_HIGH, {"w": "122u", "l": "1u"})
box("m1", -EDGE, TAP_LOW + 0.2, -EDGE + 0.6, TAP_HIGH + 0.8)
box("m1", -EDGE, TAP_LOW + 0.2, -22.3, TAP_LOW + 0.8)
box("m1", -EDGE, TAP_HIGH + 0.2, -60.5, TAP_HIGH + 0.8)
label("m1", "vss", -EDGE + 0.3, 10.0)

# ----------------------------------------------------------------------------
# M1 row: D, M1P, M1N, M1N, M1P, D
# ----------------------------------------------------------------------------
# Metal2 band heights over the actives. Sources sit outside the drains, so
# that no source band runs beside its own half's drain band beyond the row.
M1_SRCP, M1_DRN, M1_DRP, M1_SRCN = 0.45, 1.65, 2.85, 4.05
M1_BAND = 0.3
GP_LINE, GN_LINE = -2.2, -4.2

m1_width = 0.3 + M1_SEGMENT * (M1_LENGTH + 0.38)
dummy_width = 0.3 + DUMMY_FINGERS * (M1_LENGTH + 0.38)
inner = LINK_GAP / 2
outer = inner + m1_width + SEGMENT_GAP
dummy_start = outer + m1_width + LINK_GAP
p_link = outer + m1_width + LINK_GAP / 2

for side in (-1, 1):
    n_seg = Segment(mirrored(inner, m1_width, side), 0, M1_FINGER, M1_LENGTH, M1_SEGMENT)
    p_seg = Segment(mirrored(outer, m1_width, side), 0, M1_FINGER, M1_LENGTH, M1_SEGMENT)
    dummy = Segment(mirrored(dummy_start, dummy_width, side), 0, M1_FINGER, M1_LENGTH, DUMMY_FINGERS)

    # gates strapped at both ends, each strap run to its link
    n_end = n_seg.bar[0] if side < 0 else n_seg.bar[1]
    for end in ("bottom", "top"):
        n_seg.gate(end, left=min(0, n_end), right=max(0, n_end))
        p_outer = side * (p_link + 0.15)
        p_seg.gate(end, left=min(p_outer, p_seg.bar[0]), right=max(p_outer, p_seg.bar[1]))
    box("m1", side * p_link - 0.15, -0.47, side * p_link + 0.15, M1_FINGER + 0.47)

    # sources and drains
    n_seg.taps(M1_SRCN, M1_DRN)
    p_seg.taps(M1_SRCP, M1_DRP)

    # gp stub from each M1P segment
    box("m1", p_seg.center - 0.15, GP_LINE - 0.25, p_seg.center + 0.15, -0.23)
    square("via1", p_seg.center, GP_LINE, 0.095)

    dummy.tie(TAP_LOW + 0.6)

# gn stub on the axis, also the link of the M1N straps
box("m1", -0.15, GN_LINE - 0.25, 0.15, M1_FINGER + 0.47)
square("via1", 0, GN_LINE, 0.095)

# Metal2 bands, each net the same length
p_span = outer + m1_width
box("m2", -EDGE, M1_SRCP - M1_BAND, p_span, M1_SRCP + M1_BAND)
box("m2", -p_span, M1_SRCN - M1_BAND, EDGE, M1_SRCN + M1_BAND)
box("m2", -p_span, M1_DRN - M1_BAND, EDGE, M1_DRN + M1_BAND)
box("m2", -EDGE, M1_DRP - M1_BAND, p_span, M1_DRP + M1_BAND)
label("m2", "srcp", -EDGE + 0.3, M1_SRCP)
label("m2", "drp", -EDGE + 0.3, M1_DRP)
label("m2", "srcn", EDGE - 0.3, M1_SRCN)
label("m2", "drn", EDGE - 0.3, M1_DRN)

# Gate lines 2 um apart. The gn line runs on past its stack because the outer M1P segments see more fringe to the
# dummies, and the extra length brings gn level with gp.
GATE_STACK = 24.5
GN_BALANCE = 14.0
box("m2", -GATE_STACK - 0.5, GP_LINE - 0.2, p_seg.center + 0.3, GP_LINE + 0.2)
box("m2", -p_seg.center - 0.3, GN_LINE - 0.2, GATE_STACK + 0.5 + GN_BALANCE, GN_LINE + 0.2)

# ----------------------------------------------------------------------------
# Input: Cin and rppd feeds
# ----------------------------------------------------------------------------
CIN_BOTTOM  = -55.0
FEED_X      = 20.75
FEED_BOTTOM = -58.5
for side, gate_line, name in ((-1, GP_LINE, "inp"), (1, GN_LINE, "inn")):
    cin_left = 22.5 if side > 0 else -22.5 - CIN_SIDE
    place("cmim", cin_left, CIN_BOTTOM, {"w": f"{CIN_SIDE}u", "l": f"{CIN_SIDE}u"})
    label("m5", name, cin_left + CIN_SIDE / 2, CIN_BOTTOM)

    # top plate (gate) up to its gate line
    stack(side * GATE_STACK, gate_line, "m2", "tm1")
    box("tm1", side * GATE_STACK - 0.82, CIN_BOTTOM + CIN_SIDE - 1.0, side * GATE_STACK + 0.82, gate_line)

    # feed, gate end at the top
    place("rppd", side * FEED_X - 0.25, FEED_BOTTOM,
          {"w": f"{RFEED_WIDTH}u", "l": f"{RFEED_LENGTH}u", "b": "0"})
    head = FEED_BOTTOM + RFEED_LENGTH + 0.28
    square("via1", side * FEED_X, head, 0.095)
    box("m2", side * FEED_X - 0.2, head - 0.2, side * FEED_X + 0.2, gate_line + 0.2)
    square("via1", side * FEED_X, FEED_BOTTOM - 0.28, 0.095)

box("m2", -FEED_X - 0.2, FEED_BOTTOM - 0.48, FEED_X + 0.2, FEED_BOTTOM - 0.08)
label("m2", "vbias", 0, FEED_BOTTOM - 0.28)

# ----------------------------------------------------------------------------
# Neutralisation: Cn P (gp to drn) left, Cn N (gn to drp) right
# ----------------------------------------------------------------------------
# Both routes run the same Metal3 and Metal4 shapes, mirrored. Only the
# landing vias differ, because drn and drp lie in adjacent bands.
CN_BOTTOM = 8.0
CN_INNER  = 2.5
CN_STACK  = 8.8
cn_mid_y  = CN_BOTTOM + CN_SIDE / 2
for side, gate_line, drain_band in ((-1, GP_LINE, M1_DRN), (1, GN_LINE, M1_DRP)):
    cn_left = CN_INNER if side > 0 else -CN_INNER - CN_SIDE
    place("cmim", cn_left, CN_BOTTOM, {"w": f"{CN_SIDE}u", "l": f"{CN_SIDE}u"})
    cn_mid_x = cn_left + CN_SIDE / 2

    # top plate to the gate line on Metal4
    stack(side * CN_STACK, cn_mid_y, "m4", "tm1")
    box("tm1", side * (CN_STACK + 0.82), cn_mid_y - 0.82, cn_mid_x, cn_mid_y + 0.82)
    box("m4", side * CN_STACK - 0.25, GN_LINE - 0.25, side * CN_STACK + 0.25, cn_mid_y)
    stack(side * CN_STACK, gate_line, "m2", "m4")

    # bottom plate to the drain band on Metal3
    tab_y = CN_BOTTOM - 1.3
    box("m5", cn_mid_x - 0.5, tab_y - 0.5, cn_mid_x + 0.5, CN_BOTTOM)
    stack(cn_mid_x, tab_y, "m3", "m5")
    box("m3", cn_mid_x - 0.25, M1_DRN - M1_BAND, cn_mid_x + 0.25, tab_y)
    square("via2", cn_mid_x, drain_band, 0.095)

# ----------------------------------------------------------------------------
# Cascode row: D, M3, M4, M2, M4, M3 per half
# ----------------------------------------------------------------------------
CAS_SRC, CAS_VDD, CAS_OUT = 0.50, 1.90, 3.30
CAS_BAND = 0.3
VCAS_LINE, STEERB_LINE, STEER_LINE = CAS_Y - 1.3, CAS_Y - 2.1, CAS_Y - 2.9

cas_pitch = CAS_LENGTH + 0.38
order = [("M3", M34_SEGMENT, STEER_LINE), ("M4", M34_SEGMENT, STEERB_LINE),
         ("M2", M2_FINGERS, VCAS_LINE), ("M4", M34_SEGMENT, STEERB_LINE),
         ("M3", M34_SEGMENT, STEER_LINE)]
for side in (-1, 1):
    start = 0.5
    for name, fingers, line in order:
        width = 0.3 + fingers * cas_pitch
        seg = Segment(mirrored(start, width, side), CAS_Y, CAS_FINGER, CAS_LENGTH, fingers)
        seg.gate("bottom")
        seg.taps(CAS_SRC, CAS_VDD if name == "M3" else CAS_OUT)
        box("m1", seg.center - 0.15, line - 0.25, seg.center + 0.15, CAS_Y - 0.23)
        square("via1", seg.center, line, 0.095)
        start += width + SEGMENT_GAP
    width = 0.3 + DUMMY_FINGERS * cas_pitch
    Segment(mirrored(start, width, side), CAS_Y, CAS_FINGER, CAS_LENGTH, DUMMY_FINGERS).tie(TAP_HIGH + 0.6)

# bands and gate lines
for side, source, output in ((-1, "casp", "outp"), (1, "casn", "outn")):
    box("m2", side * 0.5, CAS_Y + CAS_SRC - CAS_BAND, side * EDGE, CAS_Y + CAS_SRC + CAS_BAND)
    box("m2", side * 0.5, CAS_Y + CAS_OUT - CAS_BAND, side * EDGE, CAS_Y + CAS_OUT + CAS_BAND)
    label("m2", source, side * (EDGE - 0.3), CAS_Y + CAS_SRC)
    label("m2", output, side * (EDGE - 0.3), CAS_Y + CAS_OUT)
box("m2", -EDGE, CAS_Y + CAS_VDD - CAS_BAND, EDGE, CAS_Y + CAS_VDD + CAS_BAND)
label("m2", "vdd", -EDGE + 0.3, CAS_Y + CAS_VDD)
for line, name in ((VCAS_LINE, "vcas"), (STEERB_LINE, "steer_b"), (STEER_LINE, "steer")):
    box("m2", -EDGE, line - 0.2, EDGE, line + 0.2)
    label("m2", name, -EDGE + 0.3, line)

# ----------------------------------------------------------------------------
# Tank capacitors
# ----------------------------------------------------------------------------
TANK_BOTTOM = CAS_Y + 9.5
TANK_INNER  = 34.5
OUT_STACK   = 31.0
for side in (-1, 1):
    tank_left = TANK_INNER if side > 0 else -TANK_INNER - CTANK_SIDE
    place("cmim", tank_left, TANK_BOTTOM, {"w": f"{CTANK_SIDE}u", "l": f"{CTANK_SIDE}u"})

    # top plate to the output band
    stack_y = TANK_BOTTOM + 1.5
    box("m2", side * OUT_STACK - 0.2, CAS_Y + CAS_OUT, side * OUT_STACK + 0.2, stack_y)
    stack(side * OUT_STACK, stack_y, "m2", "tm1")
    box("tm1", side * (OUT_STACK - 0.82), stack_y - 0.82, side * (TANK_INNER + 1.0), stack_y + 0.82)

    # bottom plate to vss at the tie row
    tank_mid = tank_left + CTANK_SIDE / 2
    box("m5", tank_mid - 0.5, TAP_HIGH, tank_mid + 0.5, TANK_BOTTOM)
    stack(tank_mid, TAP_HIGH + 0.5, "m1", "m5")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"lna_core: {bbox.width():.1f} x {bbox.height():.1f} um, written to {OUTPUT}")
