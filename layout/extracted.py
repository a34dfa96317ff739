# ============================================================================
# extracted.py  merges Magic's per-finger MOS back into schematic devices
# ============================================================================
"""Write the sign-off netlist of a drawn cell from Magic's extraction.

Every transistor of the schematic comes back as one device with its own
name, ng, rfmode and the chosen pre_layout. Magic's wiring capacitors,
MIM capacitors and resistors are kept as extracted.
"""
import argparse
import re
import sys
from collections import defaultdict

PRE_LAYOUT = 1     # the kit's overlap kept, see the extraction datasheet
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SIZE_TOLERANCE = 0.01


def value(text):
    """SPICE number with an optional scale suffix."""
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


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
    drain, gate, source, bulk = nodes
    return (frozenset((drain, source)), gate, bulk, round(value(length) * 1e9))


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
            key = mos_key(nodes, params["l"])
            if key in wanted:
                raise ValueError(f"{name} and {wanted[key][0]} share terminals")
            wanted[key] = (name, nodes, model, params)

    # Magic's fingers grouped onto them
    fingers = defaultdict(list)
    kept, dummies = [], 0
    for card in extracted:
        parsed = device(card)
        if parsed and parsed[2] in MOS_MODELS:
            name, nodes, model, params = parsed
            if len(set(nodes)) == 1:
                dummies += 1
                kept.append(card)
                continue
            key = mos_key(nodes, params["l"])
            if key not in wanted:
                raise ValueError(f"extracted {name} on {nodes} has no schematic device")
            fingers[key].append(params)
        elif card.strip() and not card.startswith("*"):
            kept.append(card)

    merged = []
    for key, (name, nodes, model, params) in wanted.items():
        found = fingers.get(key)
        if not found:
            raise ValueError(f"{name} was not found in the extraction")
        width = sum(value(f["w"]) for f in found)
        if abs(width - value(params["w"])) > SIZE_TOLERANCE * value(params["w"]):
            raise ValueError(f"{name}: drawn {width * 1e6:.2f} um against {params['w']}")
        ng = len(found)
        if ng != int(params.get("ng", "1")):
            raise ValueError(f"{name}: {ng} fingers drawn against ng={params.get('ng')}")
        areas = {term: sum(value(f[term]) for f in found) for term in ("ad", "as", "pd", "ps")}
        rfmode = found[0].get("rfmode", "0")
        line = (f"{name} {' '.join(nodes)} {model} w={width * 1e6:.6g}u l={params['l']} ng={ng}"
                f" ad={areas['ad'] * 1e12:.5g}p as={areas['as'] * 1e12:.5g}p"
                f" pd={areas['pd'] * 1e6:.5g}u ps={areas['ps'] * 1e6:.5g}u")
        if rfmode != "0":
            line += f" rfmode={rfmode}"
        merged.append(line + f" pre_layout={pre_layout}")

    lines = ["* " + "=" * 76,
             f"* {cell}.spice  written by layout/extracted.py from Magic's extraction",
             "* " + "=" * 76,
             f"* fingers merged per schematic device, pre_layout={pre_layout}, "
             f"{dummies} dummy fingers kept",
             f".subckt {cell} {' '.join(ports)}"]
    lines += merged + kept + [".ends", ""]
    return "\n".join(lines)


def wiring(path, cell):
    """Total Magic capacitance of each net, in fF."""
    _, body = read_subckt(path, cell)
    total = defaultdict(float)
    for card in body:
        words = card.split()
        if words and words[0].upper().startswith("C"):
            farads = value(words[3])
            total[words[1]] += farads * 1e15
            total[words[2]] += farads * 1e15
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
