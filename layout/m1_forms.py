# ============================================================================
# m1_forms.py  four netlist forms of one drawn M1 for the Y bench
# ============================================================================
"""Write the M1P forms that benches/m1_y.sp compares, and the kit's models.

Each form is a subcircuit m1_<form> d g s. The drawn forms carry Magic's
capacitance between the three terminals of M1P, less what the sign-off
netlist leaves out at pre_layout = 1. Wiring to other nets is left out,
so that only the device is compared.
"""
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extracted  # noqa: E402

TERMINALS = {"drp": "d", "gp": "g", "srcp": "s"}
CORNER_LIBS = ("cornerMOSlv.lib mos_tt", "cornerCAP.lib cap_typ", "cornerRES.lib res_typ")


def forms(schematic_path, magic_path, cell="lna_core", name="XM1P"):
    _, schematic = extracted.read_subckt(schematic_path, cell)
    _, magic = extracted.read_subckt(magic_path, cell)
    params = next(extracted.device(card)[3] for card in schematic
                  if card.split()[0] == name)

    fingers, capacitors = [], []
    for card in magic:
        parsed = extracted.device(card)
        if parsed:
            nets = [extracted.net(node) for node in parsed[1]]
            if nets[1] == "gp" and set(nets[::2]) == {"drp", "srcp"}:
                fingers.append((parsed[0], nets, parsed[2], parsed[3]))
        words = card.split()
        nets = [extracted.net(node) for node in words[1:3]]
        if words and words[0].upper().startswith("C") and set(nets) <= set(TERMINALS):
            capacitors.append(f"{words[0]} {TERMINALS[nets[0]]} {TERMINALS[nets[1]]} {words[3]}")
    if not fingers or not capacitors:
        raise ValueError(f"no fingers or no terminal capacitance of {name} in {magic_path}")

    areas = dict.fromkeys(("ad", "as", "pd", "ps"), 0.0)
    for _, nodes, _, finger in fingers:
        _, oriented = extracted.orient(nodes, finger, "drp")
        for term, text in zip(areas, oriented):
            areas[term] += extracted.value(text)
    width = sum(extracted.value(f[3]["w"]) for f in fingers)
    merged = (f"w={width * 1e6:.6g}u l={params['l']} ng={len(fingers)} rfmode=1"
              f" ad={areas['ad'] * 1e12:.5g}p as={areas['as'] * 1e12:.5g}p"
              f" pd={areas['pd'] * 1e6:.5g}u ps={areas['ps'] * 1e6:.5g}u")

    lines = ["* m1 forms, written by layout/m1_forms.py", "",
             ".subckt m1_schematic d g s",
             f"XM d g s 0 sg13_lv_nmos w={params['w']} l={params['l']} ng={params['ng']}"
             f" rfmode={params.get('rfmode', '0')} pre_layout=1",
             ".ends", "", ".subckt m1_fingers d g s"]
    for index, (_, nodes, model, finger) in enumerate(fingers):
        mapped = " ".join(TERMINALS[node] for node in nodes[:3])
        size = " ".join(f"{key}={finger[key]}" for key in ("w", "l", "ad", "as", "pd", "ps"))
        lines.append(f"XM{index} {mapped} 0 {model} {size} rfmode=1 pre_layout=0")
    lines += capacitors + [".ends", ""]

    # the sign-off accounting: at pre_layout = 1 the model holds the gate edge
    twice = extracted.counted_twice([("XM", ("d", "g", "s", "0"))])
    for pre_layout in (0, 1):
        lines += [f".subckt m1_merged{pre_layout} d g s",
                  f"XM d g s 0 sg13_lv_nmos {merged} pre_layout={pre_layout}"]
        lines += [card for card in capacitors
                  if not pre_layout or frozenset(card.split()[1:3]) not in twice]
        lines += [".ends", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic")
    parser.add_argument("magic")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    try:
        text = forms(args.schematic, args.magic)
    except (OSError, ValueError, KeyError, StopIteration) as error:
        print(f"m1_forms.py: {error}", file=sys.stderr)
        return 1
    os.makedirs(args.folder, exist_ok=True)
    with open(os.path.join(args.folder, "forms.spice"), "w") as handle:
        handle.write(text)
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    with open(os.path.join(args.folder, "models.spice"), "w") as handle:
        handle.write("* kit models at typ, written by layout/m1_forms.py\n")
        handle.writelines(f".lib {models}/{lib}\n" for lib in CORNER_LIBS)
    return 0


if __name__ == "__main__":
    sys.exit(main())
