# ============================================================================
# extracted.py  merges Magic's per-finger MOS back into schematic devices
# ============================================================================
"""Write the sign-off netlist of a drawn cell from Magic's extraction.

Every transistor of the schematic comes back as one device with its own
name, ng, rfmode and the chosen pre_layout. Magic's MIM capacitors,
resistors and wiring network are kept. In a resistance extraction every
finger terminal lands on a piece of its own (NET__...). The pieces of one
terminal of one merged device are joined into a single node, so the
device sees the port through the effective resistance of all its fingers
joined.
"""
import argparse
import re
import sys
from collections import defaultdict

PRE_LAYOUT = 1     # the kit's gate-edge estimate kept, see the extraction datasheet
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE_TOLERANCE = 0.01
TERMINALS = ("d", "g", "s", "b")


def value(text):
    """SPICE number with an optional scale suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    try:
        return float(match.group(1)) * scale.get(match.group(2), 1.0)
    except ValueError:
        raise ValueError(f"not a number: {text!r}") from None


def net(node):
    """Schematic net of a piece of Magic's resistor network."""
    return node.split("__", 1)[0]


def cards(text):
    """Logical SPICE lines with continuations joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def device(card):
    """Name, nodes, model and parameters of an X card, or None."""
    words = card.split()
    if not words or not words[0].upper().startswith("X"):
        return None
    positional = [word for word in words[1:] if "=" not in word]
    params = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
    if len(positional) < 2:
        raise ValueError(f"no nodes or model in {card!r}")
    return words[0], positional[:-1], positional[-1], params


def read_subckt(path, cell):
    text = open(path).read()
    body, ports, inside = [], None, False
    for card in cards(text):
        words = card.split()
        if words[:2] == [".subckt", cell]:
            ports, inside = words[2:], True
        elif inside and words[:1] == [".ends"]:
            return ports, body
        elif inside:
            body.append(card)
    raise ValueError(f"{path}: no subcircuit {cell}")


def mos_key(nodes, length):
    drain, gate, source, bulk = [net(node) for node in nodes]
    return (frozenset((drain, source)), gate, bulk, round(value(length) * 1e9))


def orient(pieces, params, drain):
    """Finger pieces and areas in the order d, g, s, b of the schematic.

    Magic names a finger's diffusions in its own order, so ad and pd belong
    to whichever of the two nodes lies on the schematic drain.
    """
    if net(pieces[0]) == drain:
        return pieces, (params["ad"], params["as"], params["pd"], params["ps"])
    swapped = [pieces[2], pieces[1], pieces[0], pieces[3]]
    return swapped, (params["as"], params["ad"], params["ps"], params["pd"])


class Pieces:
    """Union of network pieces that one merged terminal joins."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(second)] = self.find(first)


def counted_twice(devices):
    """Net pairs whose Magic capacitance the model's pre_layout fringe holds.

    Magic books a device's gate-edge fringe per net, on whatever pieces it
    chooses, so the pair of nets is the only handle on it.
    """
    pairs = set()
    for _, (drain, gate, source, _) in devices:
        pairs |= {frozenset((gate, other)) for other in (drain, source) if other != gate}
    return pairs


def merge(schematic_path, extracted_path, cell, pre_layout=PRE_LAYOUT):
    ports, schematic = read_subckt(schematic_path, cell)
    extracted_ports, extracted = read_subckt(extracted_path, cell)
    if extracted_ports != ports:
        raise ValueError(f"port order differs: {extracted_ports} against {ports}")

    # schematic transistors by their terminals
    wanted = {}
    for card in schematic:
        parsed = device(card)
        if parsed and parsed[2] in MOS_MODELS:
            name, nodes, model, params = parsed
            if nodes[0] == nodes[2]:
                raise ValueError(f"{name}: drain and source on one net")
            key = mos_key(nodes, params["l"])
            if key in wanted:
                raise ValueError(f"{name} and {wanted[key][0]} share terminals")
            wanted[key] = (name, nodes, model, params)

    # Magic's fingers grouped onto them
    fingers = defaultdict(list)
    kept, dummies = [], 0
    for card in extracted:
        words = card.split()
        if not words or words[0].startswith("*"):
            continue
        parsed = device(card)
        if parsed and parsed[2] in MOS_MODELS:
            name, nodes, model, params = parsed
            if len({net(node) for node in nodes}) == 1:
                dummies += 1
                kept.append(card)
                continue
            key = mos_key(nodes, params["l"])
            if key not in wanted:
                raise ValueError(f"extracted {name} on {nodes} has no schematic device")
            fingers[key].append((nodes, params))
        elif words[0][0].upper() in "RCX":
            if words[0][0].upper() in "RC":
                if len(words) < 4:
                    raise ValueError(f"short card {card!r}")
                value(words[3])
            kept.append(card)
        else:
            raise ValueError(f"card of unknown kind {card!r}")

    # one node per merged terminal
    pieces = Pieces()
    merged = []
    for key, (name, nodes, model, params) in wanted.items():
        found = fingers.get(key)
        if not found:
            raise ValueError(f"{name} was not found in the extraction")
        width = sum(value(finger["w"]) for _, finger in found)
        if abs(width - value(params["w"])) > SIZE_TOLERANCE * value(params["w"]):
            raise ValueError(f"{name}: drawn {width * 1e6:.2f} um against {params['w']}")
        ng = len(found)
        if ng != int(params.get("ng", "1")):
            raise ValueError(f"{name}: {ng} fingers drawn against ng={params.get('ng')}")

        terminal_pieces = [[] for _ in TERMINALS]
        areas = [0.0] * 4
        for finger_nodes, finger in found:
            ordered, finger_areas = orient(finger_nodes, finger, nodes[0])
            for index, piece in enumerate(ordered):
                terminal_pieces[index].append(piece)
            for index, text in enumerate(finger_areas):
                areas[index] += value(text)
        for group in terminal_pieces:
            for piece in group:
                pieces.join(group[0], piece)
        merged.append((name, nodes, model, params, terminal_pieces, width, ng, areas,
                       found[0][1].get("rfmode", "0")))

    # A joined terminal keeps the port or bare net name where it holds one,
    # so probes and ports still reach it.
    members = defaultdict(list)
    for node in pieces.parent:
        members[pieces.find(node)].append(node)
    names = {}
    for name, _, _, _, terminal_pieces, *_ in merged:
        for terminal, group in zip(TERMINALS, terminal_pieces):
            root = pieces.find(group[0])
            plain = sorted(node for node in members[root] if node == net(node) or node in ports)
            if plain:
                names.setdefault(root, plain[0])
            elif len(members[root]) == 1:
                names.setdefault(root, root)
            else:
                names.setdefault(root, f"{net(group[0])}__{name}_{terminal}")

    def rename(node):
        return names[pieces.find(node)] if node in pieces.parent else node

    lines_merged = []
    for name, nodes, model, params, terminal_pieces, width, ng, areas, rfmode in merged:
        tied = [rename(group[0]) for group in terminal_pieces]
        line = (f"{name} {' '.join(tied)} {model} w={width * 1e6:.6g}u l={params['l']} ng={ng}"
                f" ad={areas[0] * 1e12:.5g}p as={areas[1] * 1e12:.5g}p"
                f" pd={areas[2] * 1e6:.5g}u ps={areas[3] * 1e6:.5g}u")
        if rfmode != "0":
            line += f" rfmode={rfmode}"
        lines_merged.append(line + f" pre_layout={pre_layout}")

    # network and capacitors on the joined nodes
    twice = counted_twice([(item[0], item[1]) for item in merged]) if pre_layout else set()
    dropped = defaultdict(float)
    shorted, body = 0, []
    for card in kept:
        words = card.split()
        kind = words[0][0].upper()
        if kind in "RC":
            first, second = rename(words[1]), rename(words[2])
            if first == second:
                shorted += 1
                continue
            pair = frozenset((net(first), net(second)))
            if kind == "C" and pair in twice:
                dropped["-".join(sorted(pair))] += value(words[3]) * 1e15
                continue
            words[1:3] = [first, second]
        else:
            count = len(device(card)[1])
            words[1:1 + count] = [rename(node) for node in words[1:1 + count]]
        body.append(" ".join(words))

    lines = ["* " + "=" * 76,
             f"* {cell}.spice  sign-off netlist from Magic's extraction",
             "* " + "=" * 76,
             "* Written by layout/extracted.py. Fingers are merged per schematic device",
             "* and tied at their joined terminal pieces.",
             f"* pre_layout                               {pre_layout}",
             f"* dummy fingers kept                       {dummies}",
             f"* elements inside a joined terminal, out   {shorted}"]
    if dropped:
        lines.append("* gate to own source and drain, out (fF)")
        lines += [f"*   {pair:<38} {total:.3f}" for pair, total in sorted(dropped.items())]
    lines.append(f".subckt {cell} {' '.join(ports)}")
    lines += lines_merged + body + [".ends", ""]
    return "\n".join(lines)


def wiring(path, cell):
    """Total Magic capacitance of each net, in fF."""
    _, body = read_subckt(path, cell)
    total = defaultdict(float)
    for card in body:
        words = card.split()
        if words and words[0].upper().startswith("C"):
            farads = value(words[3])
            total[net(words[1])] += farads * 1e15
            total[net(words[2])] += farads * 1e15
    return dict(total)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("extracted")
    parser.add_argument("output")
    parser.add_argument("--cell", default="lna_core")
    parser.add_argument("--pre-layout", type=int, default=PRE_LAYOUT, choices=(0, 1))
    args = parser.parse_args(argv)
    try:
        text = merge(args.schematic, args.extracted, args.cell, args.pre_layout)
    except (OSError, ValueError, KeyError) as error:
        print(f"extracted.py: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as handle:
        handle.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
