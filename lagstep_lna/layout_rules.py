# ============================================================================
# layout_rules.py  latch-up reach and wide-line spacing on a GDS
# ============================================================================
import argparse
import math
import sys

import klayout.db as db

from .tables import MeasureError

# ----------------------------------------------------------------------------
# Layers, GDS layer and datatype
# ----------------------------------------------------------------------------
ACTIV = (1, 0)
CONT  = (6, 0)
PSD   = (14, 0)
NWELL = (31, 0)
METALS = {
    "Metal1":    (8, 0),
    "Metal2":    (10, 0),
    "Metal3":    (30, 0),
    "Metal4":    (50, 0),
    "Metal5":    (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
TEXT_DATATYPE = 25

LATCHUP_REACH_UM = 20.0
GROUND = "vss"

# Layer, width a line must exceed, run it must exceed, least space
WIDE_RULES = [
    ("Metal1",    0.30,  1.0, 0.22),
    ("Metal1",    10.0, 10.0, 0.60),
    ("Metal2",    0.39,  1.0, 0.24),
    ("Metal2",    10.0, 10.0, 0.60),
    ("Metal3",    0.39,  1.0, 0.24),
    ("Metal3",    10.0, 10.0, 0.60),
    ("Metal4",    0.39,  1.0, 0.24),
    ("Metal4",    10.0, 10.0, 0.60),
    ("Metal5",    0.39,  1.0, 0.24),
    ("Metal5",    10.0, 10.0, 0.60),
    ("TopMetal2", 5.0,  50.0, 5.0),
]


class Violation:
    def __init__(self, rule, box, value_um):
        self.rule = rule
        self.box = box
        self.value_um = value_um

    def __str__(self):
        return f"{self.rule} {self.value_um:.3f} um at {self.box}"


def load(path, cell_name):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise MeasureError(f"{path}: {error}") from error
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{path}: no cell {cell_name}")
    return layout, cell


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


# ----------------------------------------------------------------------------
# Latch-up reach, LU.b
# ----------------------------------------------------------------------------
def disc(radius, sides=64):
    """Polygon inscribed in a circle, so the reach it draws is never longer."""
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points)


def ground_metal1(layout, cell, ground=GROUND):
    """Metal1 of every top-cell net labelled ground, traced up the metal stack."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    stack = []
    for name, (number, datatype) in METALS.items():
        metal = extractor.make_layer(layout.layer(number, datatype), name)
        text = extractor.make_text_layer(layout.layer(number, TEXT_DATATYPE), f"{name}.text")
        extractor.connect(metal)
        extractor.connect(metal, text)
        stack.append(metal)
    for below, via, above in zip(stack, VIAS, stack[1:]):
        cut = extractor.make_layer(layout.layer(*via))
        extractor.connect(cut)
        extractor.connect(below, cut)
        extractor.connect(cut, above)
    extractor.extract_netlist()

    circuit = extractor.netlist().circuit_by_name(cell.name)
    nets = [net for net in circuit.each_net() if net.name == ground] if circuit else []
    if not nets:
        raise MeasureError(f"no {ground} label on the metal of cell {cell.name}")
    found = db.Region()
    for net in nets:
        found += extractor.shapes_of_net(net, stack[0], True)
    return found.merged()


def substrate_ties(layout, cell, ground=GROUND):
    """Contacts on P+ active outside a well whose Metal1 is on ground."""
    activ = region(layout, cell, ACTIV)
    tie_active = (activ & region(layout, cell, PSD)) - region(layout, cell, NWELL)
    contacts = region(layout, cell, CONT) & tie_active
    if contacts.is_empty():
        return contacts
    return contacts & ground_metal1(layout, cell, ground)


def latchup(layout, cell, reach_um=LATCHUP_REACH_UM, ground=GROUND):
    activ = region(layout, cell, ACTIV)
    n_active = (activ - region(layout, cell, PSD)) - region(layout, cell, NWELL)
    if n_active.is_empty():
        return []
    ties = substrate_ties(layout, cell, ground)
    reach = ties.minkowski_sum(disc(reach_um / layout.dbu)) if not ties.is_empty() else db.Region()
    outside = (n_active - reach).merged()
    return [Violation("LU.b", polygon.bbox().to_dtype(layout.dbu),
                      nearest_tie_um(polygon, ties, layout.dbu))
            for polygon in outside.each()]


def nearest_tie_um(polygon, ties, dbu):
    """Distance from the far corner of an uncovered patch to the nearest tie."""
    if ties.is_empty():
        return math.inf
    worst = 0.0
    for point in polygon.each_point_hull():
        nearest = min(distance(point, tie) for tie in ties.each())
        worst = max(worst, nearest)
    return worst * dbu


def distance(point, polygon):
    if polygon.inside(point):
        return 0.0
    return min(segment_distance(point, edge.p1, edge.p2) for edge in polygon.each_edge())


def segment_distance(point, start, end):
    dx, dy = end.x - start.x, end.y - start.y
    length2 = dx * dx + dy * dy
    share = 0.0 if length2 == 0 else ((point.x - start.x) * dx + (point.y - start.y) * dy) / length2
    share = min(1.0, max(0.0, share))
    return math.hypot(point.x - start.x - share * dx, point.y - start.y - share * dy)


# ----------------------------------------------------------------------------
# Space beside wide lines
# ----------------------------------------------------------------------------
def wide_part(metal, width_um, dbu):
    """Parts of a layer wider than width_um, by opening the merged shapes."""
    half = int(round(width_um / dbu / 2))
    return metal.sized(-half).sized(half) & metal


def end_points(edge):
    """An edge as its two points in a fixed order, whichever way it runs."""
    return tuple(sorted(((edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y))))


def wide_spacing(layout, cell, rules=WIDE_RULES):
    dbu = layout.dbu
    found = []
    for name, width_um, run_um, space_um in rules:
        metal = region(layout, cell, METALS[name])
        if metal.is_empty():
            continue
        wide = wide_part(metal, width_um, dbu)
        if wide.is_empty():
            continue

        # Only the outline of the wide part is checked, so a narrow line that
        # ends in a pad is judged over the pad's length and not its own.
        outline = metal.edges()
        wide_edges = wide.edges() & outline
        pairs = wide_edges.separation_check(outline, int(round(space_um / dbu)), False,
                                            db.Metrics.Projection, None,
                                            int(round(run_um / dbu)) + 1, None)
        seen = set()
        for pair in pairs.each():
            key = tuple(sorted(end_points(edge) for edge in (pair.first, pair.second)))
            if key in seen:
                continue
            seen.add(key)
            label = f"{name} space {space_um} um beside width over {width_um} um"
            found.append(Violation(label, pair.bbox().to_dtype(dbu), pair.distance() * dbu))
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="lagstep_lna.layout_rules")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("--ground", default=GROUND, help="label of the net that ties must be on")
    arguments = parser.parse_args(argv)
    try:
        layout, cell = load(arguments.gds, arguments.cell)
        reach = latchup(layout, cell, ground=arguments.ground)
        spacing = wide_spacing(layout, cell)
    except MeasureError as error:
        print(f"layout_rules {error}", file=sys.stderr)
        return 2

    for violation in reach + spacing:
        print(violation)
    worst_reach = max((v.value_um for v in reach), default=0.0)
    worst_space = min((v.value_um for v in spacing), default=math.inf)
    print(f"LU.b finds {len(reach)} N+ patches beyond {LATCHUP_REACH_UM} um of a tie"
          + (f", farthest {worst_reach:.2f} um" if reach else ""))
    print(f"Wide-line spacing finds {len(spacing)} violations"
          + (f", closest {worst_space:.3f} um" if spacing else ""))
    return 1 if reach or spacing else 0


if __name__ == "__main__":
    sys.exit(main())
