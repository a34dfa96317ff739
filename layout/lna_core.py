# ============================================================================
# lna_core.py  draws the LNA core from the kit's PCells
# ============================================================================
# Usage: klayout -zz -r layout/lna_core.py (KLAYOUT_PATH on the kit's klayout)
import os

import pya

# ----------------------------------------------------------------------------
# Sizes in um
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

EDGE          = 63.0     # half width of the core
M1_GAP        = 1.2      # active to active, room for two gate links
PN_GAP        = 2.4      # M1P to M1N, keeps the gp and gn links apart
CAS_GAP       = 0.6      # active to active in the cascode row
BUS_HEIGHT    = 2.75     # source and drain buses, Metal3 to Metal5
SRCN_HEIGHT   = 3.1      # inner buses taller, room for their balance plates
DRN_HEIGHT    = 3.6
SRCP_HEIGHT   = 2.4      # srcp bar lower by as much, so the gate lines stay put
BUS_GAP       = 1.5      # M1N bus to the M1P bus wrapped round it
STRIP         = 0.21     # one via column on each source or drain stripe
GATE_LINE     = 0.8      # gp and gn, Metal2 and Metal3
SHIELD        = 0.4      # vss lines beside the gate lines
SHIELD_GAP    = 1.0
STUB          = 0.8      # Metal1 from gp to an M1P segment
STUB_N        = 1.5      # gn stubs are longer, so wider for the same ohms
RING          = 0.5      # P+ guard ring

OUTPUT = os.path.join(os.environ.get("CORE_BUILD", "build/gds"), "lna_core.gds")

# ----------------------------------------------------------------------------
# Layers and vias
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "psd": (14, 0), "substrate": (40, 0), "poly": (5, 0), "cont": (6, 0),
    "m1": (8, 0), "m2": (10, 0), "m3": (30, 0), "m4": (50, 0), "m5": (67, 0),
    "tm1": (126, 0),
    "via1": (19, 0), "via2": (29, 0), "via3": (49, 0), "via4": (66, 0),
    "topvia1": (125, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1"]
VIAS   = ["via1", "via2", "via3", "via4", "topvia1"]

# Each entry holds the via size, its space in a line and in an array, and
# its margin to the metal edges.
VIA_RULES = {
    "via1":    (0.19, 0.22, 0.29, 0.06),
    "via2":    (0.19, 0.22, 0.29, 0.06),
    "via3":    (0.19, 0.22, 0.29, 0.06),
    "via4":    (0.19, 0.22, 0.29, 0.06),
    "topvia1": (0.42, 0.42, 0.42, 0.45),
}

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
    top.shapes(layout.layer(number, 2)).insert(pya.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))
    top.shapes(layout.layer(number, 25)).insert(pya.DText(text, x, y))


def column(via, x, y1, y2):
    """One line of vias centred at x, inside [y1, y2] with the via's margin."""
    size, space, _, _ = VIA_RULES[via]
    margin = 0.065 if via != "topvia1" else 0.45
    room = y2 - y1 - 2 * margin - size
    if room < 0:
        raise ValueError(f"{via} column at x = {x} does not fit in {y1} to {y2}")
    count = int(room // (size + space) + 1e-6) + 1
    start = y1 + margin + size / 2 + (room - (count - 1) * (size + space)) / 2
    for k in range(count):
        square(via, x, start + k * (size + space), size / 2)


def fill(via, rects):
    """Vias on a fixed grid wherever they fit inside the merged rectangles."""
    size, _, space, margin = VIA_RULES[via]
    pitch = size + space
    area = pya.Region()
    for x1, y1, x2, y2 in rects:
        area.insert(pya.Box(round(x1 * 1000), round(y1 * 1000), round(x2 * 1000), round(y2 * 1000)))
    step, half = round(pitch * 1000), round(size * 500)
    for inner in area.merged().sized(-round(margin * 1000)).each():
        bbox = inner.bbox()
        columns = (bbox.width() - 2 * half) // step
        rows = (bbox.height() - 2 * half) // step

        # array centred in the shape, on the 5 nm grid
        x0 = bbox.left + half + (bbox.width() - 2 * half - columns * step) // 10 * 5
        y0 = bbox.bottom + half + (bbox.height() - 2 * half - rows * step) // 10 * 5
        candidates = pya.Region()
        for i in range(columns + 1):
            for j in range(rows + 1):
                x, y = x0 + i * step, y0 + j * step
                candidates.insert(pya.Box(x - half, y - half, x + half, y + half))
        top.shapes(index[via]).insert(candidates.inside(pya.Region(inner)))


def sheet(rects, lower, upper):
    """Metal lower to upper over the rectangles, joined by via arrays."""
    low, high = METALS.index(lower), METALS.index(upper)
    for level in range(low, high + 1):
        for rect in rects:
            box(METALS[level], *rect)
    for level in range(low, high):
        fill(VIAS[level], rects)


def stack(x, y, lower, upper):
    """Via stack with square pads from metal lower to metal upper."""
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


def tie(x1, y1, x2, y2):
    """P+ substrate tie drawn as a rectangle, contacts along its long side."""
    box("activ", x1, y1, x2, y2)
    box("psd", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    box("substrate", x1, y1, x2, y2)
    box("m1", x1, y1, x2, y2)
    if x2 - x1 >= y2 - y1:
        count = int((x2 - x1 - 0.3) // 0.36) + 1
        start = (x1 + x2) / 2 - (count - 1) * 0.18
        for k in range(count):
            square("cont", start + k * 0.36, (y1 + y2) / 2, 0.08)
    else:
        count = int((y2 - y1 - 0.3) // 0.36) + 1
        start = (y1 + y2) / 2 - (count - 1) * 0.18
        for k in range(count):
            square("cont", (x1 + x2) / 2, start + k * 0.36, 0.08)


# ----------------------------------------------------------------------------
# Transistor segments
# ----------------------------------------------------------------------------
class Segment:
    """One nmos PCell instance with its gate bars, contacts and straps."""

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

    def strip(self, k, reach, lifted):
        """Stripe k up to a strip that runs on to height reach.

        Sources take the lower half of the finger and drains the upper half,
        so that no source strip runs beside a drain strip over the active.
        The strip is Metal2 and Metal3 all along, or if lifted, Metal2 over
        the active and Metal3 alone from there on, so that only Metal3
        crosses a gate strap.
        """
        xs, middle = self.stripe(k), self.y + self.finger / 2
        low, high = (self.y, middle) if reach < middle else (middle, self.y + self.finger)
        box("m1", xs - STRIP / 2, low, xs + STRIP / 2, high)
        column("via1", xs, low, high)
        span = (min(low, reach), max(high, reach))
        if lifted:
            box("m2", xs - STRIP / 2, low, xs + STRIP / 2, high)
            column("via2", xs, low, high)
        else:
            box("m2", xs - STRIP / 2, span[0], xs + STRIP / 2, span[1])
            column("via2", xs, *span)
        box("m3", xs - STRIP / 2, span[0], xs + STRIP / 2, span[1])

    def sources(self, reach, lifted=False, first=0):
        for k in range(first, self.fingers + 1, 2):
            self.strip(k, reach, lifted)

    def drains(self, reach, lifted=False, first=1):
        for k in range(first, self.fingers + 1, 2):
            self.strip(k, reach, lifted)

    def tie_off(self, y_to=None, x_to=None):
        """Gate, sources and drains tied together and run down to y_to or across to x_to."""
        left, right = self.stripe(0) - 0.08, self.stripe(self.fingers) + 0.08
        if x_to is not None:
            left, right = min(left, x_to), max(right, x_to)
        self.gate("bottom", left=left, right=right)
        for k in range(self.fingers + 1):
            xs = self.stripe(k)
            box("m1", xs - 0.08, self.y - 0.47, xs + 0.08, self.y)
        if y_to is not None:
            box("m1", self.center - 0.15, y_to, self.center + 0.15, self.y - 0.47)


def mirrored(start, width, side):
    """Left x of a segment that spans [start, start + width] from the axis on side -1 or +1."""
    return start if side > 0 else -start - width


def across(side, x1, x2):
    """The span [x1, x2] from the axis, on side -1 or +1, as an ordered pair."""
    return (x1, x2) if side > 0 else (-x2, -x1)


# ----------------------------------------------------------------------------
# Floorplan heights
# ----------------------------------------------------------------------------
# M1 row at y = 0. Sources leave downwards and drains upwards onto buses of
# Metal3 to Metal5. The M1N segments sit at the axis, so srcn and drn lie
# next to the row, and the srcp and drp buses wrap round them to reach
# their ports on the axis.
F1 = M1_FINGER
SRCN_BUS = (-0.65 - SRCN_HEIGHT, -0.65)
SRCP_BUS = (SRCN_BUS[0] - BUS_GAP - SRCP_HEIGHT, SRCN_BUS[0] - BUS_GAP)
DRN_BUS  = (F1 + 0.65, F1 + 0.65 + DRN_HEIGHT)
DRP_BUS  = (DRN_BUS[1] + BUS_GAP, DRN_BUS[1] + BUS_GAP + BUS_HEIGHT)

# Gate lines between vss shields. gp takes the upper line, so the longer
# gn stubs offset the longer gp line.
SHIELD_A = SRCP_BUS[0] - 0.5 - SHIELD / 2
UPPER    = SHIELD_A - SHIELD / 2 - SHIELD_GAP - GATE_LINE / 2
SHIELD_B = UPPER - GATE_LINE / 2 - SHIELD_GAP - SHIELD / 2
LOWER    = SHIELD_B - SHIELD / 2 - SHIELD_GAP - GATE_LINE / 2
SHIELD_C = LOWER - GATE_LINE / 2 - SHIELD_GAP - SHIELD / 2
GP_LINE, GN_LINE = UPPER, LOWER
RING_Y   = SHIELD_C

# cascodes above the drp bus
CAS_TIE    = DRP_BUS[1] + 1.1
STEER_LINE, STEERB_LINE, VCAS_LINE = CAS_TIE + 1.6, CAS_TIE + 2.4, CAS_TIE + 3.2
CASP_BUS   = (VCAS_LINE + 0.7, VCAS_LINE + 0.7 + 3.4)
CAS_Y      = CASP_BUS[1] + 0.7
F2         = CAS_FINGER
OUT_SHEET  = (CAS_Y + F2 + 0.3, CAS_Y + F2 + 3.3)
VDD_LINE   = (OUT_SHEET[1] + 0.8, OUT_SHEET[1] + 2.3)
TANK_BOTTOM = VDD_LINE[1] + 1.4

# ----------------------------------------------------------------------------
# M1 row
# ----------------------------------------------------------------------------
m1_width    = 0.3 + M1_SEGMENT * (M1_LENGTH + 0.38)
dummy_width = 0.3 + DUMMY_FINGERS * (M1_LENGTH + 0.38)
n_start     = M1_GAP / 2
p_start     = n_start + m1_width + PN_GAP
dummy_start = p_start + m1_width + M1_GAP
n_end, p_end = n_start + m1_width, p_start + m1_width
ring_inner  = dummy_start + dummy_width + 0.7
ring_outer  = ring_inner + RING

n_segments, p_segments = {}, {}
for side in (-1, 1):
    n_seg = Segment(mirrored(n_start, m1_width, side), 0, F1, M1_LENGTH, M1_SEGMENT)
    p_seg = Segment(mirrored(p_start, m1_width, side), 0, F1, M1_LENGTH, M1_SEGMENT)
    n_segments[side], p_segments[side] = n_seg, p_seg

    # gate straps and links
    for seg in (n_seg, p_seg):
        links = (seg.x - 0.35, seg.right + 0.35)
        seg.gate("bottom", left=links[0] - 0.1, right=links[1] + 0.1)
        seg.gate("top", left=links[0] - 0.1, right=links[1] + 0.1)
        for x in links:
            box("m1", x - 0.1, -0.47, x + 0.1, F1 + 0.47)

    # sources down, drains up
    n_seg.sources(SRCN_BUS[0] + 0.1, lifted=True)
    n_seg.drains(DRN_BUS[1] - 0.1, lifted=True)
    p_seg.sources(SRCP_BUS[0] + 0.1, lifted=True)
    p_seg.drains(DRP_BUS[1] - 0.1, lifted=True)

    dummy = Segment(mirrored(dummy_start, dummy_width, side), 0, F1, M1_LENGTH, DUMMY_FINGERS)
    dummy.tie_off(x_to=side * ring_inner)

# Gate stubs on Metal1 from the middle of each segment's lower strap. The
# middle is a drain stripe, so no source strip runs over the stub.
for segments, line, width in ((p_segments, GP_LINE, STUB), (n_segments, GN_LINE, STUB_N)):
    for seg in segments.values():
        x1, x2 = seg.center - width / 2, seg.center + width / 2
        box("m1", x1, line - GATE_LINE / 2, x2, -0.47)
        fill("via1", [(x1, line - GATE_LINE / 2, x2, line + GATE_LINE / 2)])

# ----------------------------------------------------------------------------
# Source and drain buses
# ----------------------------------------------------------------------------
n_reach, p_reach = n_end + 0.12, p_end + 0.12
p_inner = p_start - 0.12
source_p = [(-p_reach, SRCP_BUS[0], p_reach, SRCP_BUS[1])]
drain_p  = [(-p_reach, DRP_BUS[0], p_reach, DRP_BUS[1])]
for side in (-1, 1):
    x1, x2 = across(side, p_inner, p_reach)
    source_p.append((x1, SRCP_BUS[0], x2, SRCN_BUS[1]))
    drain_p.append((x1, DRN_BUS[0], x2, DRP_BUS[1]))
sheet([(-n_reach, SRCN_BUS[0], n_reach, SRCN_BUS[1])], "m3", "m5")
sheet([(-n_reach, DRN_BUS[0], n_reach, DRN_BUS[1])], "m3", "m5")
sheet(source_p, "m3", "m5")
sheet(drain_p, "m3", "m5")
label("m5", "srcn", 0, sum(SRCN_BUS) / 2)
label("m5", "srcp", 0, sum(SRCP_BUS) / 2)
label("m5", "drn", 0, sum(DRN_BUS) / 2)
label("m5", "drp", 0, sum(DRP_BUS) / 2)

# ----------------------------------------------------------------------------
# Balance plates under the inner buses
# ----------------------------------------------------------------------------
# The srcp and drp buses wrap round srcn and drn and see more vss. Each
# inner bus therefore carries a dummy load: a Metal1 plate of its own net
# under a vss Metal2 plate, joined to the bus by a via column at each end.
# The plates are held back from the gn straps and clear the gn stubs,
# because coupling to gn would unbalance the gate nets instead.
PLATE_EDGE  = 0.3        # from the outer edge of the bus
PLATE_STRAP = 1.5        # from the drn bus edge on the gn strap side
SRCN_STRAP  = 0.6        # the same on the srcn bus
PLATE_CLEAR = 0.6        # own Metal1 to a gn stub
ISLAND      = 0.4


def balance(spans, y1, y2, vss_y):
    """Own-net Metal1 spans under vss Metal2, vss lines run to height vss_y."""
    for x1, x2 in spans:
        box("m1", x1, y1, x2, y2)
    islands = [(x1, x1 + ISLAND) for x1, _ in spans] + [(x2 - ISLAND, x2) for _, x2 in spans]
    for x1, x2 in islands:
        box("m2", x1, y1, x2, y2)
        column("via1", (x1 + x2) / 2, y1, y2)
        column("via2", (x1 + x2) / 2, y1, y2)
    for x1, x2 in spans:
        left, right = x1 + ISLAND + 0.3, x2 - ISLAND - 0.3
        box("m2", left, y1, right, y2)
        middle = (left + right) / 2
        box("m2", middle - 0.1, min(y1, vss_y), middle + 0.1, max(y2, vss_y))


plate_x = n_reach - PLATE_EDGE
stub_x = n_segments[1].center, STUB_N / 2 + PLATE_CLEAR
balance([(-plate_x, -stub_x[0] - stub_x[1]), (-stub_x[0] + stub_x[1], stub_x[0] - stub_x[1]),
         (stub_x[0] + stub_x[1], plate_x)],
        SRCN_BUS[0] + PLATE_EDGE, SRCN_BUS[1] - SRCN_STRAP, SHIELD_A)
balance([(-plate_x, plate_x)], DRN_BUS[0] + PLATE_STRAP, DRN_BUS[1] - PLATE_EDGE, CAS_TIE)
square("m2", 0, CAS_TIE, 0.2)
square("via1", 0, CAS_TIE, 0.095)

# ----------------------------------------------------------------------------
# Gate lines and shields
# ----------------------------------------------------------------------------
# gp runs from the left Cin stack to the right M1P stub, gn from the right
# Cin stack to the left M1N stub
GATE_STACK  = 28.0
SHIELD_SPAN = 20.1       # clears the rppd feeds beside the lines
gp_end = p_segments[1].center + STUB / 2
gn_end = n_segments[-1].center - STUB_N / 2
sheet([(-GATE_STACK - 2.0, GP_LINE - GATE_LINE / 2, gp_end, GP_LINE + GATE_LINE / 2)], "m2", "m3")
sheet([(gn_end, GN_LINE - GATE_LINE / 2, GATE_STACK + 2.0, GN_LINE + GATE_LINE / 2)], "m2", "m3")
for y in (SHIELD_A, SHIELD_B, SHIELD_C):
    box("m2", -SHIELD_SPAN, y - SHIELD / 2, SHIELD_SPAN, y + SHIELD / 2)
for side in (-1, 1):
    x = side * (SHIELD_SPAN - 0.25)
    box("m1", x - 0.15, RING_Y, x + 0.15, SHIELD_A + SHIELD / 2)
    for y in (SHIELD_A, SHIELD_B):
        square("via1", x, y, 0.095)
fill("via1", [(-SHIELD_SPAN, SHIELD_C - SHIELD / 2, SHIELD_SPAN, SHIELD_C + SHIELD / 2)])

# ----------------------------------------------------------------------------
# Guard ring around the M1 pair
# ----------------------------------------------------------------------------
# The ring takes in the buses and gate lines, so no Metal1 route has to
# cross it. The cascode tie row is its upper side.
tie(-ring_outer, RING_Y - RING / 2, ring_outer, RING_Y + RING / 2)
for side in (-1, 1):
    x1, x2 = across(side, ring_inner, ring_outer)
    tie(x1, RING_Y + RING / 2, x2, CAS_TIE - 0.5)

# ----------------------------------------------------------------------------
# Input capacitors and feeds
# ----------------------------------------------------------------------------
CIN_INNER   = 22.5
FEED_X      = 20.75
COMB_STRIP  = 1.5
COMB_SLOT   = 0.6
CIN_BOTTOM  = RING_Y - RING / 2 - 1.2 - CIN_SIDE
comb_top    = CIN_BOTTOM + CIN_SIDE + 0.6
feed_head   = RING_Y - RING / 2 - 0.8
feed_bottom = feed_head - RFEED_LENGTH - 0.28
for side, gate_line, name in ((-1, GP_LINE, "inp"), (1, GN_LINE, "inn")):
    cin_left = CIN_INNER if side > 0 else -CIN_INNER - CIN_SIDE
    place("cmim", cin_left, CIN_BOTTOM, {"w": f"{CIN_SIDE}u", "l": f"{CIN_SIDE}u"})
    label("m5", name, cin_left + CIN_SIDE / 2, CIN_BOTTOM)

    # top plate up to its gate line
    x = side * GATE_STACK
    box("tm1", x - 2.0, CIN_BOTTOM + CIN_SIDE - 1.0, x + 2.0, UPPER + 1.2)
    pad = (x - 2.0, gate_line - 1.2, x + 2.0, gate_line + 1.2)
    sheet([pad], "m3", "m5")
    fill("topvia1", [pad])

    # Metal1 comb under the input plate, joined at the spine end only, so
    # it carries no loop current
    x1, x2 = across(side, CIN_INNER, EDGE - 1.0)
    y = CIN_BOTTOM - 0.6
    while y + COMB_STRIP <= comb_top:
        box("m1", x1, y, x2, y + COMB_STRIP)
        y += COMB_STRIP + COMB_SLOT

    # feed with gate end up
    place("rppd", side * FEED_X - 0.25, feed_bottom,
          {"w": f"{RFEED_WIDTH}u", "l": f"{RFEED_LENGTH}u", "b": "0"})
    square("via1", side * FEED_X, feed_head, 0.095)
    box("m2", side * FEED_X - 0.2, feed_head - 0.2, side * FEED_X + 0.2, UPPER + GATE_LINE / 2)
    square("via1", side * FEED_X, feed_bottom - 0.28, 0.095)

box("m2", -FEED_X - 0.2, feed_bottom - 0.48, FEED_X + 0.2, feed_bottom - 0.08)
label("m2", "vbias", 0, feed_bottom - 0.28)

# ----------------------------------------------------------------------------
# Neutralisation capacitors
# ----------------------------------------------------------------------------
# Cn P joins gp to drn on the left and Cn N joins gn to drp on the right.
# Both sit under the guard ring, so the gate side is short and the drain
# side runs up on TopMetal1. The two routes are mirror images and differ
# only in their landing vias.
CN_X      = 3.0
CN_DRAIN  = 8.0
gate_y    = RING_Y - 1.6
cn_top    = gate_y - 1.4
cn_bottom = cn_top - CN_SIDE
for side, gate_line, drain_bus in ((-1, GP_LINE, DRN_BUS), (1, GN_LINE, DRP_BUS)):
    x = side * CN_X
    place("cmim", x - CN_SIDE / 2, cn_bottom, {"w": f"{CN_SIDE}u", "l": f"{CN_SIDE}u"})

    # gate side on Metal4
    box("tm1", x - 0.82, cn_top - 0.5, x + 0.82, gate_y + 0.82)
    stack(x, gate_y, "m4", "tm1")
    box("m4", x - 0.3, gate_y, x + 0.3, UPPER + GATE_LINE / 2)
    fill("via3", [(x - 0.3, gate_line - GATE_LINE / 2, x + 0.3, gate_line + GATE_LINE / 2)])

    # drain side on TopMetal1
    tab_y = cn_bottom + CN_SIDE / 2
    box("m5", side * (CN_X + CN_SIDE / 2), tab_y - 0.5, side * (CN_DRAIN + 0.82), tab_y + 0.5)
    stack(side * CN_DRAIN, tab_y, "m5", "tm1")
    x1, x2 = sorted((side * CN_DRAIN - 0.82, side * CN_DRAIN + 0.82))
    box("tm1", x1, tab_y, x2, DRP_BUS[1] - 0.1)
    # land on the same height of either bus, so both routes keep the same ohms
    fill("topvia1", [(x1, drain_bus[1] - BUS_HEIGHT, x2, drain_bus[1])])

# ----------------------------------------------------------------------------
# Cascode row
# ----------------------------------------------------------------------------
cas_pitch = CAS_LENGTH + 0.38
order = [("M3", M34_SEGMENT, STEER_LINE), ("M4", M34_SEGMENT, STEERB_LINE),
         ("M2", M2_FINGERS, VCAS_LINE), ("M4", M34_SEGMENT, STEERB_LINE),
         ("M3", M34_SEGMENT, STEER_LINE)]
outputs, supplies = {}, {}
for side in (-1, 1):
    start, spans = 0.5, []
    for name, fingers, line in order:
        width = 0.3 + fingers * cas_pitch
        seg = Segment(mirrored(start, width, side), CAS_Y, F2, CAS_LENGTH, fingers)
        seg.gate("bottom")
        # M2 takes its drains on the even stripes, seven to six, which keeps
        # both of its terminals under 1 ohm
        drain_first = 0 if name == "M2" else 1
        seg.sources(CASP_BUS[0] + 0.1, first=1 - drain_first)
        seg.drains(OUT_SHEET[1] - 0.1, first=drain_first)
        box("m1", seg.center - 0.15, line - 0.25, seg.center + 0.15, CAS_Y - 0.23)
        square("via1", seg.center, line, 0.095)
        spans.append((name, seg.stripe(drain_first) - 0.17, seg.stripe(fingers - drain_first) + 0.17))
        start += width + CAS_GAP
    width = 0.3 + DUMMY_FINGERS * cas_pitch
    Segment(mirrored(start, width, side), CAS_Y, F2, CAS_LENGTH, DUMMY_FINGERS).tie_off(y_to=CAS_TIE)
    outputs[side] = (min(x for name, *pair in spans if name != "M3" for x in pair),
                     max(x for name, *pair in spans if name != "M3" for x in pair))
    supplies[side] = [tuple(sorted(pair)) for name, *pair in spans if name == "M3"]
    casp = across(side, 0.38, start - CAS_GAP + 0.12)
    sheet([(casp[0], CASP_BUS[0], casp[1], CASP_BUS[1])], "m3", "m5")

cas_edge = start + width
plate_inner = sum(outputs[1]) / 2 - CTANK_SIDE / 2 - 0.6
plate_outer = sum(outputs[1]) / 2 + CTANK_SIDE / 2 + 0.6
tie(-cas_edge - 0.5, CAS_TIE - 0.5, cas_edge + 0.5, CAS_TIE + 0.5)
# The bias lines are labelled on the axis. Labelled at one end, they put
# more Metal2 in series with the far half's cascode gates than the near
# half's. On steer_b alone that made about 0.09 dB and 0.65 deg of the
# imbalance between the halves.
for line, name in ((VCAS_LINE, "vcas"), (STEERB_LINE, "steer_b"), (STEER_LINE, "steer")):
    box("m2", -EDGE, line - 0.2, EDGE, line + 0.2)
    label("m2", name, 0, line)
label("m3", "casp", sum(outputs[-1]) / 2, sum(CASP_BUS) / 2)
label("m3", "casn", sum(outputs[1]) / 2, sum(CASP_BUS) / 2)

# M3 drains to vdd
for side in (-1, 1):
    for x1, x2 in supplies[side]:
        box("m3", x1, OUT_SHEET[0], x2, VDD_LINE[1])
box("m2", -EDGE, VDD_LINE[0], cas_edge, VDD_LINE[1])
box("m3", -cas_edge, VDD_LINE[0], cas_edge, VDD_LINE[1])
fill("via2", [(-cas_edge, VDD_LINE[0], cas_edge, VDD_LINE[1])])
label("m2", "vdd", -EDGE + 0.3, sum(VDD_LINE) / 2)

# ----------------------------------------------------------------------------
# Tank capacitors and their vss return
# ----------------------------------------------------------------------------
# Each tank sits over its half's output sheet, whose TopMetal1 runs
# straight into the top plate. The Metal5 bottom plates are one sheet
# across the axis, and the vss port is on the axis.
tank_top = TANK_BOTTOM + CTANK_SIDE
for side in (-1, 1):
    x1, x2 = outputs[side]
    middle = (x1 + x2) / 2
    tank_left = middle - CTANK_SIDE / 2
    place("cmim", tank_left, TANK_BOTTOM, {"w": f"{CTANK_SIDE}u", "l": f"{CTANK_SIDE}u"})
    sheet([(x1, OUT_SHEET[0], x2, OUT_SHEET[1])], "m3", "m5")
    box("tm1", tank_left + 0.02, OUT_SHEET[0], tank_left + CTANK_SIDE - 0.02, TANK_BOTTOM + 1.0)
    fill("topvia1", [(tank_left + 0.02, OUT_SHEET[0], tank_left + CTANK_SIDE - 0.02, OUT_SHEET[1])])
    label("tm1", "outp" if side < 0 else "outn", middle, TANK_BOTTOM + CTANK_SIDE / 2)

# bottom plates joined across the axis
join = (TANK_BOTTOM - 0.6, tank_top + 0.6)
box("m5", -plate_inner, join[0], plate_inner, join[1])
label("m5", "vss", 0, sum(join) / 2)

# ----------------------------------------------------------------------------
# vss spines at both edges
# ----------------------------------------------------------------------------
# Every tie, shield, comb and dummy reaches the spines through metal.
for side in (-1, 1):
    x1, x2 = across(side, EDGE - 1.0, EDGE)
    box("m1", x1, CIN_BOTTOM - 0.6, x2, tank_top + 0.6)
    x1, x2 = across(side, ring_outer, EDGE - 1.0)
    box("m1", x1, 1.7, x2, 2.7)
    x1, x2 = across(side, cas_edge + 0.5, EDGE - 1.0)
    box("m1", x1, CAS_TIE - 0.5, x2, CAS_TIE + 0.5)

    # tank sheet down to the spine
    x1, x2 = across(side, plate_outer - 0.1, EDGE)
    box("m5", x1, tank_top - 2.4, x2, tank_top + 0.6)
    x1, x2 = across(side, EDGE - 2.0, EDGE)
    sheet([(x1, tank_top - 2.4, x2, tank_top + 0.6)], "m1", "m5")

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
bbox = top.dbbox()
print(f"lna_core: {bbox.width():.1f} x {bbox.height():.1f} um, written to {OUTPUT}")
