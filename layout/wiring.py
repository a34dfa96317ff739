# ============================================================================
# wiring.py  port-to-device wiring resistance of an extracted cell
# ============================================================================
# Usage: python layout/wiring.py SCHEMATIC MAGIC_RC_NETLIST [--cell lna_core] [--figures]
"""Effective wiring resistance from each RF port to the devices on its net.

Magic's resistance extraction splits a net into pieces named NET and
NET__*, joined by resistors, and lands every finger on a piece of its own.
The resistance of a port to a device is given twice. Joined takes all of
that device's terminals on the net as one node, as the merged device of
the sign-off netlist is tied. Shared lets every finger carry an equal part
of the current. The series resistance that the device's summed current
sees lies between the two.
"""
import argparse
import sys
from collections import Counter, defaultdict

import numpy as np

from extracted import net as base, read_subckt, value

PAIRS = [("outp", "outn"), ("casp", "casn"), ("drp", "drn"), ("srcp", "srcn")]
GATES = [("gp", "gn")]
FEED = "XCIN"      # the gate nets are measured from this capacitor's top plate
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def ohms(text):
    try:
        return value(text)
    except ValueError:
        raise ValueError(f"not a resistance: {text!r}") from None


def cards(path, cell):
    """Cards of the subcircuit cell, continuations joined, blank lines left out."""
    _, body = read_subckt(path, cell)
    return [card for card in body if card.split()]


def instances(lines):
    """Name, nodes and model of each X card."""
    for card in lines:
        words = card.split()
        if words[0].upper().startswith("X"):
            positional = [word for word in words[1:] if "=" not in word]
            yield words[0], positional[:-1], positional[-1]


def signature(model, nets):
    """Key under which a finger and its schematic device agree."""
    if model in MOS_MODELS:
        drain, gate, source, bulk = nets
        return model, gate, frozenset((drain, source)), bulk
    return (model, *nets)


def schematic_devices(path, cell):
    devices = {}
    for name, nodes, model in instances(cards(path, cell)):
        devices[signature(model, nodes)] = (name, nodes)
    return devices


def network(lines):
    """Resistors as (node, node, ohms)."""
    resistors = []
    for card in lines:
        words = card.split()
        if words[0].upper().startswith("R"):
            resistors.append((words[1], words[2], ohms(words[3])))
    return resistors


def terminals(lines, devices):
    """Nodes of every schematic device's terminals, by net.

    A finger's drain and source swap from finger to finger, so a MOS
    terminal is named by its position in the schematic device.
    """
    found = defaultdict(Counter)
    for name, nodes, model in instances(lines):
        nets = [base(node) for node in nodes]
        device = devices.get(signature(model, nets))
        if device is None:
            continue
        schematic_nets = device[1]
        for index, node in enumerate(nodes):
            position = index
            if model in MOS_MODELS and index in (0, 2):
                position = 0 if nets[index] == schematic_nets[0] else 2
            found[(nets[index], device[0], position)][node] += 1
    return found


def resistance(resistors, source, sinks):
    """Resistance from the node set source to the node set sinks, each joined."""
    source, sinks = set(source), set(sinks)
    if source & sinks:
        return 0.0
    nodes = sorted({a for a, _, _ in resistors} | {b for _, b, _ in resistors} | source | sinks)
    merged = {node: ("source" if node in source else "sink" if node in sinks else node) for node in nodes}
    names = sorted(set(merged.values()) - {"sink"})
    index = {name: k for k, name in enumerate(names)}
    laplacian = np.zeros((len(names), len(names)))
    for a, b, value in resistors:
        a, b = merged[a], merged[b]
        if a == b:
            continue
        conductance = 1.0 / value
        for node in (a, b):
            if node != "sink":
                laplacian[index[node], index[node]] += conductance
        if a != "sink" and b != "sink":
            laplacian[index[a], index[b]] -= conductance
            laplacian[index[b], index[a]] -= conductance

    # only the pieces that reach the sinks
    reach = {"sink"}
    grew = True
    while grew:
        grew = False
        for a, b, _ in resistors:
            a, b = merged[a], merged[b]
            if (a in reach) != (b in reach):
                reach |= {a, b}
                grew = True
    if "source" not in reach:
        raise ValueError(f"no resistor path from {sorted(source)[0]} to {sorted(sinks)[0]}")
    keep = [index[name] for name in names if name in reach]
    reduced = laplacian[np.ix_(keep, keep)]
    current = np.zeros(len(keep))
    current[keep.index(index["source"])] = 1.0
    return float(np.linalg.solve(reduced, current)[keep.index(index["source"])])


def shared(resistors, source, weights):
    """Resistance that a current split over pieces in the given weights sees.

    Each finger of a device carries an equal share, so its pieces are
    weighted by the fingers landing on them. The result is the dissipated
    power over the total current squared, which is never below the
    resistance to the same pieces joined.
    """
    source = set(source)
    total = float(sum(weights.values()))
    if total <= 0:
        raise ValueError("no current to share")
    nodes = sorted({a for a, _, _ in resistors} | {b for _, b, _ in resistors} | set(weights))
    names = [node for node in nodes if node not in source]
    index = {name: k for k, name in enumerate(names)}
    laplacian = np.zeros((len(names), len(names)))
    for a, b, value in resistors:
        if (a in source and b in source) or a == b:
            continue
        conductance = 1.0 / value
        for node in (a, b):
            if node not in source:
                laplacian[index[node], index[node]] += conductance
        if a not in source and b not in source:
            laplacian[index[a], index[b]] -= conductance
            laplacian[index[b], index[a]] -= conductance

    # only the pieces that reach the source
    reach = set(source)
    grew = True
    while grew:
        grew = False
        for a, b, _ in resistors:
            if (a in reach) != (b in reach):
                reach |= {a, b}
                grew = True
    if not set(weights) <= reach:
        missing = sorted(set(weights) - reach)[0]
        raise ValueError(f"no resistor path from {sorted(source)[0]} to {missing}")
    keep = [index[name] for name in names if name in reach]
    current = np.zeros(len(names))
    for node, weight in weights.items():
        if node not in source:
            current[index[node]] = weight / total
    voltage = np.linalg.solve(laplacian[np.ix_(keep, keep)], current[keep])
    return float(current[keep] @ voltage)


def table(schematic, extracted, cell):
    """Rows of (net, device, terminal, ohms joined, ohms shared) for every RF port net."""
    devices = schematic_devices(schematic, cell)
    lines = cards(extracted, cell)
    resistors = network(lines)
    found = terminals(lines, devices)
    rows = []
    for net in [net for pair in PAIRS for net in pair]:
        on_net = {key: nodes for key, nodes in found.items() if key[0] == net}
        if not on_net:
            raise ValueError(f"no device terminal on {net}")
        for (_, device, position), nodes in sorted(on_net.items()):
            rows.append((net, device, position, resistance(resistors, {net}, nodes),
                         shared(resistors, {net}, nodes)))
        every = set().union(*on_net.values())
        rows.append((net, "all", -1, resistance(resistors, {net}, every), None))

    # gate lines, from the input capacitor's top plate
    for net in [net for pair in GATES for net in pair]:
        feeds = [nodes for (on, device, position), nodes in found.items()
                 if on == net and device.startswith(FEED) and position == 0]
        if len(feeds) != 1:
            raise ValueError(f"expected one {FEED} top plate on {net}, found {len(feeds)}")
        gates = {key: nodes for key, nodes in found.items()
                 if key[0] == net and key[2] == 1 and not key[1].startswith(FEED)}
        if not gates:
            raise ValueError(f"no gate on {net}")
        for (_, device, position), nodes in sorted(gates.items()):
            rows.append((net, device, position, resistance(resistors, feeds[0], nodes),
                         shared(resistors, feeds[0], nodes)))

    # tank return, bottom plate to bottom plate and each to vss
    plates = {device: nodes for (net, device, position), nodes in found.items()
              if net == "vss" and device.startswith("XCT") and position == 1}
    if len(plates) != 2:
        raise ValueError(f"expected two tank bottom plates on vss, found {sorted(plates)}")
    first, second = sorted(plates)
    rows.append(("vss", f"{first}-{second}", 1,
                 resistance(resistors, plates[first], plates[second]), None))
    for device in (first, second):
        rows.append(("vss", device, 1, resistance(resistors, {"vss"}, plates[device]),
                     shared(resistors, {"vss"}, plates[device])))
    return rows


def figures(rows):
    """Budget figures: worst RF path, worst half difference, tank return.

    The paths are the MOS terminals and tank plates on the RF port nets.
    The Cn plates are left out, because Cn's own reactance is kohms.
    """
    paths = {(net, device): value for net, device, position, value, _ in rows
             if net != "vss" and device != "all" and not device.startswith(("XCN", "XCIN"))
             and not (net in dict(GATES) or net in dict(GATES).values())}
    if not paths:
        raise ValueError("no RF path in the table")
    half = {(net, device[:-1]): value for (net, device), value in paths.items()}
    differences = [abs(value - half[(negative, device)])
                   for positive, negative in PAIRS
                   for (net, device), value in half.items()
                   if net == positive and (negative, device) in half]
    if not differences:
        raise ValueError("no pair of halves in the table")
    plates = [value for net, device, _, value, _ in rows if net == "vss" and "-" in device]
    if len(plates) != 1:
        raise ValueError("no tank plate-to-plate figure in the table")
    return {"rf_path_max_ohm": max(paths.values()),
            "rf_path_difference_ohm": max(differences),
            "tank_return_ohm": plates[0]}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--figures", action="store_true",
                        help="print only the budget figures as name = value")
    args = parser.parse_args(argv)
    try:
        rows = table(args.schematic, args.extracted, args.cell)
        budget = figures(rows)
    except (OSError, ValueError, KeyError, np.linalg.LinAlgError) as error:
        print(f"wiring.py: {error}", file=sys.stderr)
        return 1

    if args.figures:
        for name, value in budget.items():
            print(f"{name} = {value:.4f} ohm")
        return 0

    terminal = {0: "d", 1: "g", 2: "s", 3: "b", -1: "all"}
    print(f"{'net':<6} {'device':<12} {'terminal':<8} {'joined':>8} {'shared':>8}")
    for net, device, position, value, spread in rows:
        name = "plate" if device.startswith(("XCT", "XCIN", "XCN")) else terminal[position]
        spread = "-" if spread is None else f"{spread:.3f}"
        print(f"{net:<6} {device:<12} {name:<8} {value:8.3f} {spread:>8}")

    # halves
    by_key = {(net, device[:-1] if device[-1] in "PN" else device): value
              for net, device, _, value, _ in rows}
    print()
    for positive, negative in PAIRS + GATES:
        for (net, device), value in sorted(by_key.items()):
            if net == positive:
                other = by_key.get((negative, device))
                if other is not None:
                    print(f"{positive + '/' + negative:<10} {device:<6} difference {abs(value - other):6.3f} ohm")
    print()
    for name, value in budget.items():
        print(f"{name} = {value:.4f} ohm")
    return 0


if __name__ == "__main__":
    sys.exit(main())
