# ============================================================================
# datasheet.py  product datasheet and plots from the latest runs
# ============================================================================
import argparse
import json
import os
import math
import re
import sys
import textwrap
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import noise, sparams
from .corners import load_config, netlists, read_run, row_labels
from .iip3 import DEVICE_RATING
from .tables import MeasureError, read_vectors, spice_number

COMMAND = "make datasheet"
CONFIG = "signoff/lna.toml"
SIGNOFF = f"signoff run {CONFIG}"
CORE_CONFIG = "signoff/lna_core.toml"
CORE_SIGNOFF = f"signoff run {CORE_CONFIG}"
GRID = "make corners"
IIP3 = "make iip3"
EXTRACTION = "make extracted"

F0 = 2.45e9
BAND = (2.40e9, 2.50e9)
SOURCE_OHM = 100.0
RANGES = ("high", "low")
PNG_LIMIT = 200_000

# Extracted capacitance per side allowed by the plan of the drawn core, fF
CAPACITANCE_BUDGET = {
    "gate": 10.0,
    "gate_drain": 1.0,
    "neutralisation": 21.0,
    "output": 30.0,
    "drain": 25.0,
    "cascode": 30.0,
}
HALVES_BUDGET = 1.0

PORTS = {
    "inp": ("input", "differential RF input, positive, through the pad and the off-chip Lg"),
    "inn": ("input", "differential RF input, negative"),
    "outp": ("output", "differential output to the mixer input, positive, no output match"),
    "outn": ("output", "differential output to the mixer input, negative"),
    "gsel": ("input", "gain range, high range at vdd and low range at vss"),
    "iref": ("input", "reference current, sunk by the IP from a source at vdd"),
    "vdd": ("supply", "supply"),
    "vss": ("supply", "ground"),
}

NOISE_NAMES = {
    "m1": "M1, input devices",
    "m2": "M2, main cascodes",
    "m3": "M3, steering cascodes (off)",
    "m4": "M4, tank cascodes",
    "gate_feed": "Gate feed resistors",
    "lg": "Off-chip Lg loss (Q 30)",
    "ls": "Ls loss",
    "lis": "Lis loss",
    "ld": "Ld loss (tank)",
    "bondwire": "Input bondwires",
    "pad": "Pad ESD diodes",
    "mixer": "Mixer load resistor",
    "bias": "Bias block",
    "other": "Others (supply, gsel, decoupling)",
}


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------
@dataclass
class Sources:
    """Every input of the datasheet, under one project root."""

    root: Path
    pdk_models: Path = None

    def path(self, name):
        return Path(self.root) / name

    @property
    def run(self):
        return self.path("build/signoff/lna")

    @property
    def core_run(self):
        return self.path("build/signoff/lna_core")

    @property
    def core_report(self):
        return self.core_run / "report.json"

    @property
    def core_config(self):
        return self.path(CORE_CONFIG)

    @property
    def corners(self):
        return self.path("doc/corners.rst")

    @property
    def magic(self):
        return self.path("build/pex/lna_core.magic.spice")

    @property
    def gds(self):
        return self.path("build/gds/lna_core.gds")

    @property
    def iip3(self):
        return self.path("build/iip3/iip3.json")

    @property
    def linearity(self):
        return self.path("doc/linearity.rst")

    @property
    def config(self):
        return self.path(CONFIG)

    @property
    def readme(self):
        return self.path("README.md")

    @property
    def pending(self):
        return self.path("signoff/pending")


def need(path):
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: missing")
    return path


def read_json(path):
    try:
        return json.loads(need(path).read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{path}: not JSON ({error.msg}, line {error.lineno})") from None


FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*) = ([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)(?: (\S+))?\s*$")


def read_figures(folder):
    """Figures a bench run printed, from the logs of its deck, post step or command."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasureError(f"{folder}: no run")
    logs = [folder / name for name in ("run.log", "post.log", "command.log") if (folder / name).is_file()]
    if not logs:
        raise MeasureError(f"{folder}: no run.log, post.log or command.log")
    figures = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match:
                figures[match.group(1)] = (float(match.group(2)), match.group(3) or "")
    return figures


class Run:
    """One signoff run of the IP: its rows, its bench folders and its netlists."""

    def __init__(self, folder, config, command=SIGNOFF):
        self.folder = Path(folder)
        self.report = read_json(self.folder / "report.json")
        for key in ("verdict", "checks"):
            if key not in self.report:
                raise MeasureError(f"{self.folder / 'report.json'}: no {key}")
        self.config = load_config(config)
        self.corners = [corner for part in self.config for corner in part.get("corner", [])]
        if not self.corners:
            raise MeasureError(f"{config}: no corners")
        self.corner_names = [corner["name"] for corner in self.corners]
        self.entries = read_run(self.folder, row_labels(config))
        drawn, schematic = netlists(self.folder)
        self.drawn, self.schematic = drawn, schematic
        self.kind = "extracted" if "lna_core" in drawn else "schematic"
        self.label = f"{self.kind}, {command}"
        self.limits = {}
        for entry in self.entries:
            self.limits.setdefault(entry["row"], entry["limit"])
        self._figures = {}

    def row(self, name, condition=""):
        """Row values by corner, for one condition of the row (cpad=40f)."""
        if name not in self.limits:
            raise MeasureError(f"{self.folder}/spec/values.csv: no row {name}")
        values = {}
        for entry in self.entries:
            if entry["row"] != name or entry["value"] is None:
                continue
            words = entry["where"].split()
            corner, rest = words[0].rstrip(","), " ".join(words[1:])
            if corner in self.corner_names and rest == condition:
                values[corner] = entry["value"]
        if not values:
            raise MeasureError(f"{self.folder}/spec/values.csv: row {name} has no value"
                               + (f" at {condition}" if condition else ""))
        return values

    def conditions(self, name):
        """Conditions a row was run at besides its corner, such as cpad=40f."""
        found = set()
        for entry in self.entries:
            words = entry["where"].split()
            if entry["row"] == name and len(words) > 1 and words[0] in self.corner_names:
                found.add(" ".join(words[1:]))
        return found

    def spec(self, name):
        for part in self.config:
            for row in part.get("spec", []):
                if row["name"] == name:
                    return row
        raise MeasureError(f"{self.folder}: row {name} is not in the configuration")

    def netlist(self):
        """What the drawn core ran as: merged or per-finger extraction, or schematic."""
        if self.kind != "extracted":
            return "schematic core"
        cells = [cell for part in self.config for cell in part.get("cell", [])
                 if cell.get("name") == "lna_core"]
        merged = any("extracted" in cell for cell in cells)
        return "merged extracted core" if merged else "per-finger extracted core"

    def at(self, name, **given):
        """Row values by corner where each of the given conditions holds, such as cpad="40f"."""
        wanted = {key: spice_number(str(value)) for key, value in given.items()}
        for condition in sorted(self.conditions(name)):
            words = dict(word.split("=", 1) for word in condition.split() if "=" in word)
            if set(words) == set(wanted) and all(
                    math.isclose(spice_number(words[key]), value, rel_tol=1e-6) for key, value in wanted.items()):
                return self.row(name, condition)
        shown = " ".join(f"{key}={value}" for key, value in given.items())
        raise MeasureError(f"{self.folder}/spec/values.csv: row {name} has no value at {shown}")

    def missed(self, name):
        return any(not entry["met"] for entry in self.entries if entry["row"] == name)

    def samples(self, name):
        values = [entry["value"] for entry in self.entries
                  if entry["row"] == name and entry["value"] is not None]
        if not values:
            raise MeasureError(f"{self.folder}/spec/values.csv: row {name} has no value")
        return values

    def bench_folder(self, bench, corner):
        return self.folder / "spec" / bench / corner

    def figures(self, bench, corner):
        key = (bench, corner)
        if key not in self._figures:
            self._figures[key] = read_figures(self.bench_folder(bench, corner))
        return self._figures[key]

    def figure(self, bench, name, corner):
        figures = self.figures(bench, corner)
        if name not in figures:
            raise MeasureError(f"{self.bench_folder(bench, corner)}: no figure {name}")
        return figures[name][0]

    def over_corners(self, bench, name):
        return {corner: self.figure(bench, name, corner) for corner in self.corner_names}


# ----------------------------------------------------------------------------
# Limits and worst values
# ----------------------------------------------------------------------------
def bounds(limit):
    """Least and greatest allowed value of a limit text such as 'at least 15'."""
    low = re.search(r"at least (\S+?)(?:,|$)", limit)
    high = re.search(r"at most (\S+?)(?:,|$)", limit)
    return (float(low.group(1)) if low else None, float(high.group(1)) if high else None)


def worst(values, limit):
    """Corner and value with the least margin to the limit."""
    low, high = bounds(limit)
    if low is None and high is None:
        raise MeasureError(f"no limit in '{limit}'")

    def margin(item):
        value = item[1]
        margins = []
        if low is not None:
            margins.append(value - low)
        if high is not None:
            margins.append(high - value)
        return min(margins)

    return min(values.items(), key=margin)


def spread(values):
    ordered = sorted(values.items(), key=lambda item: item[1])
    return ordered[0], ordered[-1]


def figure_text(value, digits=3):
    """Engineering text of a figure, with digits significant figures."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {value} is not finite")
    if value == 0:
        return "0"
    exponent = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - exponent)
    if abs(value) < 1e-3:
        return f"{value:.{digits - 1}e}"
    return f"{value:.{decimals}f}"


def with_unit(value, unit, digits=3):
    return f"{figure_text(value, digits)} {unit}".strip()


def limit_text(limit, unit):
    low, high = bounds(limit)
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}".strip()
    if low is not None:
        return f"at least {low:g} {unit}".strip()
    if high is not None:
        return f"at most {high:g} {unit}".strip()
    return "reported"


# ----------------------------------------------------------------------------
# Corner grid document
# ----------------------------------------------------------------------------
def read_grid(path):
    """Row label mapped to its limit and its values by combination, from doc/corners.rst."""
    lines = need(path).read_text().splitlines()
    intro = " ".join(lines[:20])
    kind = "extracted" if re.search(r"lna_core[^.]*drawn and extracted", intro) else "schematic"
    tables, table, row = [], None, None
    for line in lines:
        if line.startswith(".. list-table::"):
            table = []
            tables.append(table)
            continue
        if table is None:
            continue
        if line.startswith("   * - "):
            row = [line[len("   * - "):].strip()]
            table.append(row)
        elif line.startswith("     - ") and row is not None:
            row.append(line[len("     - "):].strip())
        elif line and not line.startswith("   "):
            table, row = None, None
    grid = {}
    for rows in tables:
        if len(rows) < 2 or rows[0][:2] != ["Row", "Limit"] or "Least" in rows[0]:
            continue
        names = rows[0][2:]
        for cells in rows[1:]:
            if len(cells) != len(rows[0]):
                raise MeasureError(f"{path}: row {cells[0]} has {len(cells)} cells")
            label, limit = cells[0], cells[1]
            entry = grid.setdefault(label, {"limit": limit, "values": {}, "failed": []})
            for name, cell in zip(names, cells[2:]):
                text = cell.replace("FAIL", "").strip(" ,")
                if cell.startswith("FAIL"):
                    entry["failed"].append(name)
                if text in ("not run", "no value"):
                    continue
                try:
                    entry["values"][name] = float(text)
                except ValueError:
                    raise MeasureError(f"{path}: row {label} reads '{cell}' at {name}") from None
    if not grid:
        raise MeasureError(f"{path}: no grid tables")
    return grid, kind


def grid_worst(grid, row, unit=""):
    label = f"{row} ({unit})" if unit else row
    if label not in grid:
        raise MeasureError(f"doc/corners.rst: no row {label}")
    entry = grid[label]
    if not entry["values"]:
        raise MeasureError(f"doc/corners.rst: row {label} has no value")
    return worst(entry["values"], entry["limit"]) + (entry["failed"],)


# ----------------------------------------------------------------------------
# Extracted capacitance and area
# ----------------------------------------------------------------------------
def read_capacitors(path, cell="lna_core"):
    """Wiring capacitors (fF) and MIM capacitors (w, l in um) of an extracted cell."""
    text = need(path).read_text()
    wiring, mims, inside = {}, {}, False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0][0] in "Cc":
            pair = frozenset(words[1:3])
            wiring[pair] = wiring.get(pair, 0.0) + spice_number(words[3]) * 1e15
        elif inside and words and words[0][0] in "Xx" and "cap_cmim" in words:
            params = dict(word.lower().split("=", 1) for word in words if "=" in word)
            mims[words[0]] = (tuple(words[1:3]), spice_number(params["w"]) * 1e6,
                              spice_number(params["l"]) * 1e6)
    if not inside:
        raise MeasureError(f"{path}: no subcircuit {cell}")
    if not wiring:
        raise MeasureError(f"{path}: no wiring capacitors")
    return wiring, mims


def mim_femtofarad(pdk_models, width, length):
    """Typical MIM capacitance from the kit's area and edge terms."""
    corner_file = need(Path(pdk_models) / "cornerCAP.lib")
    model_file = need(Path(pdk_models) / "capacitors_mod.lib")
    section = re.search(r"\.LIB cap_typ\s(.*?)\.ENDL", corner_file.read_text(), re.S | re.I)
    area = re.search(r"cap_carea\s*=\s*(\S+)", section.group(1)) if section else None
    edge = re.search(r"model cmim_core.*CJSW=(\S+?)\)", model_file.read_text())
    if not area or not edge:
        raise MeasureError(f"{corner_file}: no typical MIM area or edge term")
    # The kit passes w and l in um to a model whose terms are per um2 and um
    return (float(area.group(1)) * width * length + 2 * float(edge.group(1)) * (width + length)) * 1e15


def net_capacitance(wiring):
    totals = {}
    for pair, value in wiring.items():
        for net in pair:
            totals[net] = totals.get(net, 0.0) + value
    return totals


def capacitance_table(wiring, mims, mim_value):
    """Each budgeted net per half, in fF, as (item, positive, negative)."""
    totals = net_capacitance(wiring)

    def total(net):
        if net not in totals:
            raise MeasureError(f"extraction: no capacitance on {net}")
        return totals[net]

    def between(first, second):
        return wiring.get(frozenset((first, second)), 0.0)

    def neutralisation(gate, drain):
        found = [(w, l) for nodes, w, l in mims.values() if set(nodes) == {gate, drain}]
        if len(found) != 1:
            raise MeasureError(f"extraction: {len(found)} MIM capacitors between {gate} and {drain}")
        return mim_value(*found[0]) + between(gate, drain)

    return [
        ("gate", "gp, gn", total("gp"), total("gn")),
        ("gate_drain", "gate to its own drain", between("gp", "drp"), between("gn", "drn")),
        ("neutralisation", "Cn with its routes", neutralisation("gp", "drn"), neutralisation("gn", "drp")),
        ("output", "outp, outn", total("outp"), total("outn")),
        ("drain", "drp, drn", total("drp"), total("drn")),
        ("cascode", "casp, casn", total("casp"), total("casn")),
    ]


def core_area(gds):
    """Width and height of the drawn core in um, from its GDS."""
    import klayout.db as db

    layout = db.Layout()
    try:
        layout.read(str(need(gds)))
    except RuntimeError as error:
        raise MeasureError(f"{gds}: {error}") from None
    cells = [cell for cell in layout.top_cells() if cell.name == "lna_core"]
    if not cells:
        raise MeasureError(f"{gds}: no top cell lna_core")
    box = cells[0].dbbox()
    return box.width(), box.height()


LAYOUT_CHECKS = ("drc", "lvs", "pex", "spec")


def core_checks(report_path):
    """Status of the layout checks in the drawn core's own sign-off run."""
    report = read_json(report_path)
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise MeasureError(f"{report_path}: no checks")
    status = {}
    for name in LAYOUT_CHECKS:
        if name in report.get("not_run", []):
            status[name] = "not run"
        elif name in checks:
            status[name] = checks[name].get("status", "no status")
        else:
            raise MeasureError(f"{report_path}: check {name} neither run nor listed as not run")
    return status, report.get("verdict", "no verdict")


# ----------------------------------------------------------------------------
# Network readings
# ----------------------------------------------------------------------------
def read_sp(folder, mode):
    """Frequency, Sdd11, Sdd21 and the voltage gain into the mixer load."""
    network = sparams.read_network(Path(folder) / f"sp_{mode}.txt")
    differential, _ = sparams.mixed_mode(network)
    gain = sparams.open_voltage_gain(differential)
    return network.f, differential.s[:, 0, 0], differential.s[:, 1, 0], gain


def read_noise_sweep(folder):
    frequency, (inoise,) = read_vectors(Path(folder) / "noise_sweep.txt", 1)
    return frequency, noise.noise_figure_db(inoise, SOURCE_OHM)


def read_iip3(path):
    data = read_json(path)
    try:
        model = {corner: {mode: float(data["model"][corner][mode]) for mode in RANGES}
                 for corner in data["model"]}
        transistors = {mode: float(data["transistors"]["typ"][mode]) for mode in RANGES}
        tones = {}
        for case in ("model_typ", "transistors_typ"):
            tones[case] = {}
            for mode in RANGES:
                record = data["tones"][case][mode]
                columns = [np.asarray(record[key], dtype=float)
                           for key in ("input_dbm", "fundamental_dbm", "im3_dbm")]
                if len({column.size for column in columns}) != 1 or columns[0].size < 2:
                    raise MeasureError(f"{path}: tones {case} {mode} of unequal or short lists")
                tones[case][mode] = columns
        command = data["command"]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasureError(f"{path}: not the iip3 record ({error})") from None
    if "typ" not in model:
        raise MeasureError(f"{path}: no model figures at typ")
    return {"command": command, "model": model, "transistors": transistors, "tones": tones}


# ----------------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------------
def simple_table(header, rows):
    """reStructuredText simple table with its columns aligned."""
    cells = [list(map(str, header))] + [list(map(str, row)) for row in rows]
    for row in cells:
        if len(row) != len(header):
            raise MeasureError(f"table row {row[0]} has {len(row)} cells, expected {len(header)}")
    widths = [max(len(row[index]) for row in cells) for index in range(len(header))]
    rule = "  ".join("=" * width for width in widths)

    def line(row):
        return "  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip()

    return [rule, line(cells[0]), rule] + [line(row) for row in cells[1:]] + [rule]


def paragraph(text):
    return textwrap.wrap(" ".join(text.split()), 76, break_on_hyphens=False)


def heading(number, title):
    text = f"{number}. {title}"
    return ["", text, "-" * len(text), ""]


def figure_block(name, caption):
    return ["", f".. figure:: {name}", ""] + ["   " + line for line in paragraph(caption)] + [""]


# ----------------------------------------------------------------------------
# Sections
# ----------------------------------------------------------------------------
def block_diagram(readme):
    text = need(readme).read_text()
    match = re.search(r"## 1\. Block diagram\n.*?```\n(.*?)```", text, re.S)
    if not match:
        raise MeasureError(f"{readme}: no block diagram in section 1")
    return match.group(1).rstrip("\n").splitlines()


def section_description(run, readme):
    lines = heading(1, "Description")
    lines += paragraph(
        "lagstep-lna is a 2.4 GHz differential low-noise amplifier IP for the receive "
        "path of a direct-conversion transceiver on IHP SG13G2, built from sg13_lv devices. "
        "It drives the on-chip mixer input directly with no output match. Each half is an "
        "inductively degenerated cascode (M1 with Ls) whose cascode node carries three "
        "common-gate devices. The main cascode M2 always drives the tank. The pin gsel turns "
        "on either the tank cascode M4 (high range) or the steering cascode M3, whose drain "
        "is on vdd (low range). M3 and M4 are each three times as wide as M2, so the width "
        "on the cascode node is the same in both ranges and the input stage and its match do "
        "not move. In the low range three quarters of the signal current go to the supply, "
        "a 12 dB step. Every figure is untrimmed.")
    lines += [""]
    core = ("from its extracted layout, wiring resistance included" if run.kind == "extracted"
            else "from its schematic")
    lines += paragraph(
        "Every figure below names the run that made it and is labelled model, schematic or "
        f"extracted. In {SIGNOFF} the core lna_core is simulated {core}, and "
        f"{', '.join(run.schematic)} are simulated from their schematics, so the figures of "
        f"that run are labelled {run.kind}. The run ended with the verdict "
        f"{run.report['verdict']}. The typical corner is tt, 1.2 V, 27 C. The block diagram "
        "shows one half and the blocks shared by both.")
    lines += ["", "::", ""] + ["   " + line if line else "" for line in block_diagram(readme)]
    return lines


def deck_value(deck, pattern, what):
    match = re.search(pattern, deck, re.M)
    if not match:
        raise MeasureError(f"run.sp: no {what}")
    return match.group(1)


def tolerances(run, name):
    """Off-chip Lg factors a row is run at, from its configuration."""
    given = run.spec(name).get("at", {}).get("lg_tolerance")
    factors = given if isinstance(given, list) else [given] if given is not None else []
    if not factors:
        raise MeasureError(f"{run.folder}: row {name} is run at no lg_tolerance")
    return [float(factor) for factor in factors]


def lg_text(factor):
    if factor is None:
        return "nominal"
    percent = (factor - 1) * 100
    return f"{abs(percent):g} % {'low' if percent < 0 else 'high'}" if percent else "nominal"


def pad_rows(run, core_run, pads):
    """Worst Sdd11 at each pad end, with Lg nominal and off by its tolerance, on both core netlists."""
    cases = []
    for mode in RANGES:
        for pad in pads:
            metal = pad.split("=", 1)[1]
            cases.append((run, f"sdd11_{mode}_pad", mode, metal, None))
            for factor in tolerances(run, f"sdd11_{mode}_pad_lg"):
                cases.append((run, f"sdd11_{mode}_pad_lg", mode, metal, factor))
            cases.append((core_run, f"core_sdd11_{mode}_pad", mode, metal, None))
    body = []
    for source, name, mode, metal, factor in cases:
        given = {"cpad": metal} if factor is None else {"cpad": metal, "lg_tolerance": factor}
        values = source.at(name, **given)
        limit = source.limits[name]
        corner, value = worst(values, limit)
        if "typ" not in values:
            raise MeasureError(f"{source.folder}/spec/values.csv: row {name} has no value at typ")
        worst_text = f"{with_unit(value, 'dB')}, {corner}" + (", MISSED" if source.missed(name) else "")
        body.append([f"{mode.capitalize()} range, {spice_number(metal) * 1e15:g} fF", lg_text(factor),
                     source.netlist(), limit_text(limit, "dB"), with_unit(values["typ"], "dB"), worst_text])
    return body


def section_ports(run, core_run):
    deck_path = need(run.bench_folder("sp", "typ") / "run.sp")
    deck = deck_path.read_text()
    ports = deck_value(deck, r"^\.subckt lna (.*)$", "subcircuit lna").split()
    if sorted(ports) != sorted(PORTS):
        raise MeasureError(f"{deck_path}: ports {' '.join(ports)} are not those of the datasheet")
    lg = deck_value(deck, r"^\.param lg\s*=\s*(\S+)", "lg")
    cpad = deck_value(deck, r"^\.param cpad\s*=\s*(\S+)", "cpad")
    bond_l = deck_value(deck, r"^Lbwp\s+\S+\s+\S+\s+(\S+)", "bondwire inductance")
    bond_r = deck_value(deck, r"^Rbwp\s+\S+\s+\S+\s+(\S+)", "bondwire resistance")
    lg_q = deck_value(deck, r"^XLgp\s.*\bq=(\S+)", "Q of Lg")
    pads = sorted({condition for name in ("sdd11_high_pad", "sdd11_low_pad") for condition in run.conditions(name)},
                  key=lambda condition: spice_number(condition.split("=", 1)[1]))
    if len(pads) != 2 or not all(pad.startswith("cpad=") for pad in pads):
        raise MeasureError(f"{run.folder}/spec/values.csv: pad rows at {', '.join(pads) or 'no pad'}")
    pad_range = [spice_number(pad.split("=", 1)[1]) * 1e15 for pad in pads]

    lines = heading(2, "Pins and ports")
    lines += ["The cell lna has the ports in the table below.", ""]
    lines += simple_table(["Port", "Direction", "Description"],
                          [[port, *PORTS[port]] for port in ports])
    lines += [""]
    lines += paragraph(
        "The input match assumes the board and pad below on each input, as the testbenches "
        f"of {SIGNOFF} place them. The ESD pair is the PDK's 2 kV diode pair "
        "(diodevdd_2kv and diodevss_2kv, about 60 fF of junction).")
    lines += [""]
    lines += simple_table(
        ["Item", "Value, per side"],
        [["Off-chip Lg", f"{spice_number(lg) * 1e9:g} nH, Q = {lg_q} at 2.45 GHz"],
         ["Bondwire", f"{spice_number(bond_l) * 1e9:g} nH and {spice_number(bond_r):g} ohm"],
         ["Pad metal, nominal", f"{spice_number(cpad) * 1e15:g} fF"],
         ["Pad metal, allowed range", f"{pad_range[0]:g} to {pad_range[1]:g} fF"],
         ["ESD", "diodevdd_2kv to vdd, diodevss_2kv to vss"]])
    lines += [""]
    lines += paragraph(
        "The pad metal may lie anywhere in the allowed range with the same Lg, and Lg may "
        "be off by the tolerance in the Lg column. The next table gives the worst Sdd11 "
        f"over 2.40 to 2.50 GHz at both ends of the pad range. Rows on the {run.netlist()} come from "
        f"{run.label}, with Lg nominal and off by its tolerance (lg_tolerance of the board). "
        f"Rows on the {core_run.netlist()} come from {core_run.label}, with Lg nominal. A "
        "pad outside the range needs Lg retuned.")
    lines += [""]
    lines += simple_table(["Range and pad metal", "Lg", "Netlist", "Specification", "Typical",
                           "Worst corner"], pad_rows(run, core_run, pads))
    return lines


def section_conditions(run):
    supplies = [corner["vdd"] for corner in run.corners]
    temperatures = [corner["temp"] for corner in run.corners]
    reference = run.over_corners("op", "reference_ua")
    (_, least), (_, greatest) = spread(reference)
    typical = next((corner for corner in run.corners if corner["name"] == "typ"), None)
    if typical is None:
        raise MeasureError(f"{CONFIG}: no corner typ")
    lines = heading(3, "Operating conditions")
    lines += paragraph("The IP operates under the conditions below, in every combination of "
                       "them.")
    lines += [""]
    lines += simple_table(
        ["Parameter", "Least", "Typical", "Greatest", "Unit"],
        [["Supply vdd", figure_text(min(supplies)), figure_text(typical["vdd"]), figure_text(max(supplies)), "V"],
         ["Temperature", f"{min(temperatures):g}", f"{typical['temp']:g}", f"{max(temperatures):g}", "C"],
         ["Reference current into iref", figure_text(least), figure_text(reference["typ"]), figure_text(greatest), "uA"],
         ["gsel, high range", "", "vdd", "", ""],
         ["gsel, low range", "", "vss", "", ""]])
    lines += ["", "The sign-off runs cover the corners listed in the next table.", ""]
    body = []
    for corner in run.corners:
        passives = corner.get("res", "typ")
        body.append([corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
                     f"{passives} resistors, {corner.get('cap', 'typ')} capacitors"])
    lines += simple_table(["Corner", "Process", "Supply", "Temperature", "Passives"], body)
    lines += [""]
    lines += paragraph(
        "The reference current is the current the bench's PMOS mirror delivers into iref "
        f"(op bench, reference_ua, {run.label}).")
    return lines


def row_line(run, name, title, unit, digits=3):
    """Title, limit, typical and worst corner of a row, with MISSED where it failed."""
    values = run.row(name)
    limit = run.limits[name]
    corner, value = worst(values, limit)
    typical = values.get("typ")
    worst_text = f"{with_unit(value, unit, digits)}, {corner}" if len(values) > 1 else "typical only"
    if run.missed(name):
        worst_text += ", MISSED"
    return [title, limit_text(limit, unit), with_unit(typical, unit, digits) if typical is not None else "",
            worst_text]


def section_bias(run):
    lines = heading(4, "Bias and power sequencing")
    lines += paragraph(
        "The bias block mirrors the 100 uA reference into the M1 gate bias vbias and the "
        "cascode gate vcas. The reference and the supply may come up in either order. The "
        "power_sequence bench ramps the supply in 20 ns and in 100 us with the reference "
        "1 us before, together with and 1 us after the supply. Both supply currents include "
        "the reference current drawn at iref. The table gives the bias "
        f"figures ({run.label}).")
    lines += [""]
    body = [row_line(run, "idd", "Supply current, high range", "mA")]
    low = run.over_corners("op", "idd_low_ma")
    (least_corner, least), (most_corner, most) = spread(low)
    body.append(["Supply current, low range", "reported", with_unit(low["typ"], "mA"),
                 f"{figure_text(least)} to {figure_text(most)} mA"])
    body.append(row_line(run, "power_sequence_peak", "Peak supply current at power-up", "mA"))
    body.append(row_line(run, "bias_settled", "Power-up time, idd within 1 %", "ns"))
    body.append(row_line(run, "replica_loop_margin", "Replica loop phase margin", "deg"))
    body.append(row_line(run, "level_shift_loop_margin", "Level-shift loop phase margin", "deg"))
    body.append(row_line(run, "headroom", "Least Vds minus Vdsat, M1 to M4", "V"))
    for name, title in (("vbias_v", "vbias"), ("vcas_v", "vcas")):
        values = run.over_corners("op", name)
        (_, least), (_, most) = spread(values)
        body.append([title, "reported", with_unit(values["typ"], "V"), f"{figure_text(least)} to {figure_text(most)} V"])
    lines += simple_table(["Parameter", "Specification", "Typical", "Worst corner"], body)
    lines += [""]
    lines += paragraph("The peak supply current of each power-up order at typ is given in the "
                       "next table.")
    lines += [""]
    figures = run.figures("power_sequence", "typ")
    body = []
    for label, title in (("reference_first", "Reference 1 us before the supply"),
                         ("together", "Reference with the supply"),
                         ("supply_first", "Reference 1 us after the supply")):
        cells = [title]
        for speed in ("fast", "slow"):
            name = f"peak_idd_{label}_{speed}_ma"
            if name not in figures:
                raise MeasureError(f"{run.bench_folder('power_sequence', 'typ')}: no figure {name}")
            cells.append(with_unit(figures[name][0], "mA"))
        body.append(cells)
    lines += simple_table(["Order", "20 ns supply ramp", "100 us supply ramp"], body)
    return lines


ELECTRICAL = {
    "high": [
        ("gain_high", "Voltage gain, 2.45 GHz", "dB"),
        ("function", "Voltage gain, whole circuit from power-up", "dB"),
        ("sdd11_high", "Sdd11, 2.40 to 2.50 GHz", "dB"),
        ("nf_high", "Noise figure, 2.45 GHz", "dB"),
        ("k_high", "Least Rollett K, 0.1 to 10 GHz", ""),
        ("delta_high", "Largest abs(delta), 0.1 to 10 GHz", ""),
        ("idd", "Supply current", "mA"),
    ],
    "low": [
        ("sdd11_low", "Sdd11, 2.40 to 2.50 GHz", "dB"),
        ("k_low", "Least Rollett K, 0.1 to 10 GHz", ""),
        ("delta_low", "Largest abs(delta), 0.1 to 10 GHz", ""),
        ("p1db_low", "Input 1 dB compression (stretch)", "dBm"),
    ],
    "both": [
        ("step_min", "Least gain step, 2.40 to 2.50 GHz", "dB"),
        ("step_max", "Largest gain step, 2.40 to 2.50 GHz", "dB"),
        ("settle", "Settling after a gsel edge, 0.5 dB", "ns"),
    ],
}


def section_electrical(run, grid, grid_kind):
    lines = heading(5, "Electrical characteristics")
    lines += paragraph(
        "Gain is the mixer-input voltage over half the source EMF, with the mixer load in "
        "place. The supply current includes the reference current drawn at iref. Sdd11, K "
        "and delta use 100 ohm differential ports. Each table gives the "
        "typical value and the worst of the four sign-off corners, both "
        f"{run.label}, and the worst of the corner grid ({grid_kind}, {GRID}).")
    lines += [""]
    lines += paragraph(
        "Every bench holds vss on an ideal ground. The project's own rows on the "
        "common-mode K (above 1) and abs(delta) (below 1) hold only there. A bondwire in "
        "the ground return takes common-mode K below 1, so vss needs a low-inductance "
        "ground.")
    titles = {"high": "High range (gsel at vdd)", "low": "Low range (gsel at vss)",
              "both": "Both ranges"}
    for part, rows in ELECTRICAL.items():
        lines += ["", f"{titles[part]}, the table below.", ""]
        body = []
        for name, title, unit in rows:
            cells = row_line(run, name, title, unit)
            try:
                corner, value, failed = grid_worst(grid, name, unit)
                text = f"{with_unit(value, unit)}, {corner}"
                cells.append(text + (f", MISSED at {' and '.join(failed)}" if failed else ""))
            except MeasureError:
                cells.append("not a grid row")
            body.append(cells)
        if part == "low":
            gain = run.over_corners("sp", "gain_low_db")
            (least_corner, least), _ = spread(gain)
            body.insert(0, ["Voltage gain, 2.45 GHz", "reported", with_unit(gain["typ"], "dB"),
                            f"{with_unit(least, 'dB')}, {least_corner}", "not a grid row"])
        lines += simple_table(["Parameter", "Specification", "Typical", "Worst corner",
                               "Worst over the grid"], body)
    return lines


def section_power_gain(run, plot_name):
    lines = heading(6, "Power gain and voltage gain")
    lines += paragraph(
        "The voltage gain into the mixer is the figure the receive path uses. Published "
        "LNAs are usually given by their power gain between matched ports, so the table "
        "also gives Sdd21 between 100 ohm differential ports at 2.45 GHz with the mixer load "
        f"in parallel with the output port ({run.label}). The 100 ohm output port loads the "
        "tank far more than the mixer does, so Sdd21 lies well below the voltage gain.")
    lines += [""]
    body = []
    for mode in RANGES:
        sdd21 = {}
        for corner in run.corner_names:
            frequency, _, s21, _ = read_sp(run.bench_folder("sp", corner), mode)
            sdd21[corner] = sparams.db(sparams.at(frequency, s21, F0))
        voltage = run.over_corners("sp", f"gain_{mode}_db")
        (least_corner, least), _ = spread(sdd21)
        body.append([f"{mode.capitalize()} range", with_unit(voltage["typ"], "dB"),
                     with_unit(sdd21["typ"], "dB"), f"{with_unit(least, 'dB')}, {least_corner}"])
    lines += simple_table(["Range", "Voltage gain, typical", "Sdd21, typical", "Least Sdd21"], body)
    lines += figure_block(plot_name,
                          f"Voltage gain, Sdd21 and Sdd11 against frequency, both ranges, typ "
                          f"({run.label}).")
    return lines


def section_linearity(run, iip3, plot_name):
    lines = heading(7, "Linearity")
    lines += paragraph(
        "The input 1 dB compression point is taken in the low range, where the output "
        "swing is a quarter of the high range's at the same input. The two-tone IIP3 "
        "uses tones at 2.45 and 2.46 GHz and is given in dBm of available source power.")
    lines += [""]
    lines += paragraph(f"The compression point is given in the next table ({run.label}).")
    lines += [""]
    body = [row_line(run, "p1db_low", "Input P1dB, low range (stretch)", "dBm")]
    lines += simple_table(["Parameter", "Specification", "Typical", "Worst corner"], body)
    lines += [""]
    lines += paragraph(DEVICE_RATING)
    lines += [""]
    lines += paragraph(
        f"IIP3 of both ranges is given in the next table on the model at each corner "
        f"(model, {iip3['command']}), and on the transistors at typ (extracted, "
        f"{iip3['command']}). The specification asks for at least -10 dBm in the high range "
        "on the model (stretch).")
    lines += [""]
    body = []
    for corner, values in iip3["model"].items():
        body.append([corner, "model", with_unit(values["high"], "dBm"), with_unit(values["low"], "dBm")])
    body.append(["typ", "extracted", with_unit(iip3["transistors"]["high"], "dBm"),
                 with_unit(iip3["transistors"]["low"], "dBm")])
    lines += simple_table(["Corner", "Label", "IIP3, high range", "IIP3, low range"], body)
    lines += [""]
    difference = {mode: iip3["model"]["typ"][mode] - iip3["transistors"][mode] for mode in RANGES}
    lines += paragraph(
        f"At typ the model's IIP3 minus the transistors' is {figure_text(difference['high'], 2)} dB "
        f"in the high range and {figure_text(difference['low'], 2)} dB in the low range. "
        "doc/linearity.rst gives the measurement in full.")
    lines += figure_block(plot_name,
                          f"Fundamental and IM3 output against input level at typ, both ranges, "
                          f"model and extracted ({iip3['command']}).")
    return lines


def section_noise(run, plot_name):
    lines = heading(8, "Noise")
    lines += paragraph(
        "The noise figure is taken from .noise with the source at 290 K, in the high range. "
        f"The table gives it at 2.45 GHz and over 2.40 to 2.50 GHz ({run.label}).")
    lines += [""]
    band = run.over_corners("noise", "nf_high_band_max_db")
    corner, value = max(band.items(), key=lambda item: item[1])
    body = [row_line(run, "nf_high", "Noise figure, 2.45 GHz", "dB"),
            ["Largest noise figure, 2.40 to 2.50 GHz", "reported", with_unit(band["typ"], "dB"),
             f"{with_unit(value, 'dB')}, {corner}"]]
    lines += simple_table(["Parameter", "Specification", "Typical", "Worst corner"], body)
    lines += [""]
    lines += paragraph(
        "The share of each device in the noise the circuit adds at 2.45 GHz, at typ, is "
        "given in the next table, both halves together. The shares split F - 1, and the "
        f"source's own 290 K noise is not among them ({run.label}).")
    lines += [""]
    figures = run.figures("noise", "typ")
    shares = []
    for group, title in NOISE_NAMES.items():
        name = f"share_{group}_pct"
        if name not in figures:
            raise MeasureError(f"{run.bench_folder('noise', 'typ')}: no figure {name}")
        shares.append((figures[name][0], title))
    total = sum(share for share, _ in shares)
    if abs(total - 100.0) > 0.1:
        raise MeasureError(f"{run.bench_folder('noise', 'typ')}: shares add to {total:.2f} %")
    body = [[title, f"{share:.1f}"] for share, title in sorted(shares, reverse=True)]
    lines += simple_table(["Device", "Share (%)"], body)
    lines += figure_block(plot_name, f"Noise figure against frequency, high range, at each "
                                     f"corner ({run.label}).")
    return lines


def section_settling(run):
    lines = heading(9, "Gain-select settling and overload recovery")
    lines += paragraph(
        "Settling is timed from a gsel edge to the gain within 0.5 dB of its final value, "
        "with a -40 dBm tone. Overload recovery is timed from the end of a +10 dBm, 50 ns "
        "burst to the high-range gain within 0.5 dB of its value before, with a -40 dBm "
        f"probe ({run.label}).")
    lines += [""]
    body = []
    for name, title in (("settle_low_ns", "Settling, edge into the low range"),
                        ("settle_high_ns", "Settling, edge into the high range")):
        values = run.over_corners("gsel", name)
        corner, value = worst(values, run.limits["settle"])
        body.append([title, limit_text(run.limits["settle"], "ns"), with_unit(values["typ"], "ns"),
                     f"{with_unit(value, 'ns')}, {corner}"])
    body.append(row_line(run, "overload_recovery", "Overload recovery", "ns"))
    drop = run.over_corners("overload", "drop_5ns_high_db")
    (_, least), (corner, most) = spread(drop)
    body.append(["Gain drop 5 ns after the burst", "reported", with_unit(drop["typ"], "dB"),
                 f"{with_unit(most, 'dB')}, {corner}"])
    body.append(row_line(run, "cm_ring", "Common-mode ringing 50 ns after a kick", "dB"))
    lines += simple_table(["Parameter", "Specification", "Typical", "Worst corner"], body)
    lines += [""]
    lines += paragraph(
        "The +10 dBm burst takes the cascodes beyond the PDK's 1.6 V rating of sg13_lv "
        "devices, so the recovery figure characterises the circuit and is not a rated "
        "input level (section 7).")
    return lines


def section_mismatch(run):
    lines = heading(10, "Mismatch and imbalance")
    count = len(run.samples("gain_high_mismatch"))
    lines += paragraph(
        f"The sp bench runs {count} fixed-seed mismatch samples at typ. The table gives the "
        "least and largest value of each figure over the samples, and the gain and phase "
        f"imbalance between the halves at 2.45 GHz as 3 sigma about the mean ({run.label}).")
    lines += [""]
    body = []
    for name, title, unit in (("gain_high_mismatch", "Voltage gain, high range", "dB"),
                              ("step_min_mismatch", "Least gain step", "dB"),
                              ("step_max_mismatch", "Largest gain step", "dB"),
                              ("sdd11_high_mismatch", "Sdd11, high range", "dB")):
        values = run.samples(name)
        body.append([title, limit_text(run.limits[name], unit), with_unit(min(values), unit),
                     with_unit(max(values), unit)])
    for name, title, unit in (("gain_imbalance", "Gain imbalance, 3 sigma", "dB"),
                              ("phase_imbalance", "Phase imbalance, 3 sigma", "deg")):
        values = run.samples(name)
        body.append([title, "reported", with_unit(min(values), unit), with_unit(max(values), unit)])
    lines += simple_table(["Parameter", "Specification", "Least", "Largest"], body)
    return lines


WIRING = (
    ("wiring_rf_path", "Largest resistance, RF port to a device on its net"),
    ("wiring_halves", "Largest difference between the halves of a port path"),
    ("wiring_tank_return", "Tank return, between the two bottom plates"),
)


def wiring_rows(core_run):
    """Limit, value and status of each wiring row of the core run."""
    body = []
    for name, title in WIRING:
        values = core_run.row(name)
        limit = core_run.limits[name]
        corner, value = worst(values, limit)
        body.append([title, limit_text(limit, "ohm"), with_unit(value, "ohm"),
                     "MISSED" if core_run.missed(name) else "met"])
    return body


def section_layout(capacitance, area, checks, magic_path, core_run):
    width, height = area
    status, verdict = checks
    lines = heading(12, "Layout")
    lines += paragraph(
        f"The drawn core lna_core measures {width:.1f} x {height:.1f} um "
        f"({width * height:.0f} um2, from build/gds/lna_core.gds of make core). Area is "
        "reported and gates nothing. Ld, Lis, Ls and Lg stay outside the core as lumped "
        f"models. The core's own sign-off run ({CORE_SIGNOFF}) ended {verdict}, with the "
        "layout checks below.")
    lines += [""]
    lines += simple_table(["Check", "Status"], [[name, text] for name, text in status.items()])
    lines += [""]
    lines += paragraph(
        "Both sign-off runs simulate the drawn core with the wiring resistance of Magic's "
        f"extraction. {SIGNOFF} uses the merged netlist build/pex/lna_core.spice of "
        "layout/extracted.py, in which the fingers of each device are merged into its "
        "schematic device and tied into Magic's resistor network. "
        f"{CORE_SIGNOFF} uses signoff's own extraction with one device a finger, which "
        "brackets the merged netlist with less gate resistance and capacitance.")
    lines += [""]
    lines += paragraph(
        "The resistance of the RF paths is given in the next table, read from the resistor "
        f"network of the per-finger netlist by the wiring bench ({core_run.label}). No "
        "process, supply or temperature corner changes it, so one value is given.")
    lines += [""]
    lines += simple_table(["Path", "Specification", "Value", "Status"], wiring_rows(core_run))
    lines += [""]
    lines += paragraph(
        "The extracted capacitance of each net is compared with the budget of the layout "
        "plan in the next table, per side, wiring and device fringe together "
        f"(extracted, {EXTRACTION}, {magic_path}). Both sign-off runs simulate the "
        "capacitance as drawn, whether or not a net is within its budget.")
    lines += [""]
    body = []
    for key, title, positive, negative in capacitance:
        budget = CAPACITANCE_BUDGET[key]
        difference = abs(positive - negative)
        verdict = "within" if max(positive, negative) <= budget and difference <= HALVES_BUDGET else "over"
        body.append([title, f"{positive:.1f}", f"{negative:.1f}", f"{budget:g}", f"{difference:.2f}",
                     verdict])
    lines += simple_table(["Net", "P half (fF)", "N half (fF)", "Budget (fF)",
                           "Difference (fF)", "Budget"], body)
    return lines


def read_pending(path):
    rows = []
    for line in need(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows.append((key, " ".join(reason.split())))
    return rows


def section_not_run(run, pending, core_run):
    lines = heading(13, "Items not run")
    lines += paragraph("The items below are open or were not run in the sign-off runs, each for "
                       "the reason given.")
    lines += [""]
    body = []
    for source, command in ((run, SIGNOFF), (core_run, CORE_SIGNOFF)):
        for entry in source.entries:
            if entry["value"] is None:
                status = entry["status"].replace("(", "").replace(")", "")
                body.append([entry["row"], f"no value in {command}, {status}"])
        for check in source.report.get("not_run", []):
            body.append([f"check {check}", f"not run in {command}"])
    for key, reason in pending:
        body.append([key, reason])
    body.append(["P1dB, high range", f"the sign-off runs give the low range alone; {IIP3} gives "
                 "both ranges at the four corners in doc/linearity.rst"])
    body.append(["Noise figure, low range", "the noise bench runs the high range in the sign-off runs"])
    body.append(["IIP3 on the transistors at corners other than typ",
                 f"{IIP3} runs the transistors at typ alone"])
    seen, unique = set(), []
    for row in body:
        if row[0] not in seen:
            seen.add(row[0])
            unique.append(row)
    lines += simple_table(["Item", "Reason"], unique)
    return lines


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot().close(figure)
    size = Path(path).stat().st_size
    if size > PNG_LIMIT:
        raise MeasureError(f"{path}: {size} bytes, more than {PNG_LIMIT}")
    return size


def plot_gain(run, path):
    plt = pyplot()
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 6), sharex=True)
    for mode, colour in zip(RANGES, ("tab:blue", "tab:orange")):
        frequency, s11, s21, gain = read_sp(run.bench_folder("sp", "typ"), mode)
        shown = (frequency >= 1e9) & (frequency <= 4e9)
        ghz = frequency[shown] / 1e9
        top.plot(ghz, sparams.db(gain[shown]), color=colour, label=f"voltage gain, {mode} range")
        top.plot(ghz, sparams.db(s21[shown]), color=colour, linestyle="--", label=f"Sdd21, {mode} range")
        bottom.plot(ghz, sparams.db(s11[shown]), color=colour, label=f"{mode} range")
    for axis in (top, bottom):
        axis.axvspan(2.40, 2.50, color="0.9")
        axis.grid(True, linewidth=0.5)
    bottom.axhline(-9, color="k", linewidth=0.8, linestyle=":", label="specification, -9 dB")
    top.set_ylabel("dB")
    bottom.set_ylabel("Sdd11 (dB)")
    bottom.set_xlabel("Frequency (GHz)")
    top.legend(fontsize=8)
    bottom.legend(fontsize=8)
    top.set_title(f"Gain and Sdd11, typ ({run.label})", fontsize=9)
    return save(figure, path)


def plot_noise(run, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4))
    for corner in run.corner_names:
        frequency, nf = read_noise_sweep(run.bench_folder("noise", corner))
        axis.plot(frequency / 1e9, nf, marker=".", label=corner)
    axis.axvspan(2.40, 2.50, color="0.9")
    axis.set_xlabel("Frequency (GHz)")
    axis.set_ylabel("Noise figure (dB)")
    axis.grid(True, linewidth=0.5)
    axis.legend(fontsize=8)
    axis.set_title(f"Noise figure, high range ({run.label})", fontsize=9)
    return save(figure, path)


def model_gains(run):
    """Model and transistor high-range gain at each corner, from the model bench."""
    gains = {}
    for corner in run.corner_names:
        gains[corner] = (run.figure("model", "gain_high_db", corner),
                         run.figure("model", "gain_transistor_db", corner))
    return gains


def plot_model(run, gains, path):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(7, 4))
    positions = np.arange(len(gains))
    axis.bar(positions - 0.2, [model for model, _ in gains.values()], 0.4, label="model")
    axis.bar(positions + 0.2, [transistors for _, transistors in gains.values()], 0.4,
             label=f"{run.kind} transistors")
    axis.axhline(15, color="k", linewidth=0.8, linestyle=":", label="specification, 15 dB")
    axis.set_xticks(positions, list(gains))
    axis.set_ylabel("High-range gain, 2.45 GHz (dB)")
    axis.grid(True, axis="y", linewidth=0.5)
    axis.legend(fontsize=8, loc="lower right")
    axis.set_title(f"Model against {run.kind} gain (model and {run.label})", fontsize=9)
    return save(figure, path)


def plot_im3(iip3, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(9, 4), sharey=True)
    for axis, mode in zip(axes, RANGES):
        cases = (("model_typ", "model", "-", "o", iip3["model"]["typ"][mode]),
                 ("transistors_typ", "extracted", "--", "s", iip3["transistors"][mode]))
        for case, label, style, marker, intercept in cases:
            level, fundamental, im3 = iip3["tones"][case][mode]
            axis.plot(level, fundamental, style, marker=marker, color="tab:blue",
                      label=f"fundamental, {label}")
            axis.plot(level, im3, style, marker=marker, color="tab:red",
                      label=f"IM3, {label}, IIP3 {intercept:.1f} dBm")

            # Slopes of 1 and 3 from the highest level out to the recorded intercept
            reach = np.array([level[-1], intercept])
            axis.plot(reach, fundamental[-1] + (reach - level[-1]), ":", color="tab:blue", linewidth=0.8)
            axis.plot(reach, im3[-1] + 3 * (reach - level[-1]), ":", color="tab:red", linewidth=0.8)
        axis.set_title(f"{mode.capitalize()} range, typ", fontsize=9)
        axis.set_xlabel("Input per tone (dBm)")
        axis.grid(True, linewidth=0.5)
    axes[0].set_ylabel("Output per tone (dBm)")
    for axis in axes:
        axis.legend(fontsize=7, loc="lower right")
    figure.suptitle(f"Two-tone test, model and extracted ({iip3['command']})", fontsize=9)
    return save(figure, path)


def section_model(run, gains, plot_name):
    lines = heading(11, "Behavioural model")
    lines += paragraph(
        "The Verilog-A model is fitted at each corner from block runs on the transistors and "
        "compared with the joined transistor circuit in the same command bench. The table "
        "gives both high-range gains at 2.45 GHz, the model's step and its error "
        f"(model and {run.kind}, {SIGNOFF}).")
    lines += [""]
    body = []
    for corner, (model, transistors) in gains.items():
        body.append([corner, with_unit(model, "dB"), with_unit(transistors, "dB"),
                     with_unit(run.figure("model", "gain_low_db", corner), "dB"),
                     with_unit(run.figure("model", "step_db", corner), "dB"),
                     with_unit(run.figure("model", "gain_error_db", corner), "dB", 2)])
    lines += simple_table(["Corner", "Model, high", f"Transistors, high", "Model, low", "Model step",
                           "Error"], body)
    lines += [""]
    lines += paragraph("The specification holds the error within 1 dB at each corner.")
    lines += figure_block(plot_name, f"Model against {run.kind} high-range gain at each corner "
                                     f"({SIGNOFF}).")
    return lines


# ----------------------------------------------------------------------------
# Document
# ----------------------------------------------------------------------------
PLOTS = {
    "gain": "datasheet_gain.png",
    "noise": "datasheet_noise.png",
    "model": "datasheet_model.png",
    "im3": "datasheet_im3.png",
}


def build(sources, output):
    """Write datasheet.rst and its plots into output; return the files and sizes."""
    output = Path(output)
    run = Run(need(sources.run), need(sources.config))
    grid, grid_kind = read_grid(sources.corners)
    wiring, mims = read_capacitors(sources.magic)
    if sources.pdk_models is None:
        raise MeasureError("no PDK model folder for the MIM capacitance")
    iip3 = read_iip3(sources.iip3)
    need(sources.linearity)
    gains = model_gains(run)
    area = core_area(sources.gds)
    checks = core_checks(sources.core_report)
    core_run = Run(need(sources.core_run), need(sources.core_config), CORE_SIGNOFF)
    capacitance = capacitance_table(wiring, mims, lambda width, length: mim_femtofarad(
        sources.pdk_models, width, length))
    pending = read_pending(sources.pending)

    lines = [
        f".. Generated by {COMMAND} (python -m lagstep_lna.datasheet). Do not edit.",
        "",
        "lagstep-lna datasheet",
        "=====================",
    ]
    lines += section_description(run, sources.readme)
    lines += section_ports(run, core_run)
    lines += section_conditions(run)
    lines += section_bias(run)
    lines += section_electrical(run, grid, grid_kind)
    lines += section_power_gain(run, PLOTS["gain"])
    lines += section_linearity(run, iip3, PLOTS["im3"])
    lines += section_noise(run, PLOTS["noise"])
    lines += section_settling(run)
    lines += section_mismatch(run)
    lines += section_model(run, gains, PLOTS["model"])
    lines += section_layout(capacitance, area, checks, "build/pex/lna_core.magic.spice", core_run)
    lines += section_not_run(run, pending, core_run)
    text = "\n".join(lines) + "\n"

    output.mkdir(parents=True, exist_ok=True)
    sizes = {
        PLOTS["gain"]: plot_gain(run, output / PLOTS["gain"]),
        PLOTS["noise"]: plot_noise(run, output / PLOTS["noise"]),
        PLOTS["model"]: plot_model(run, gains, output / PLOTS["model"]),
        PLOTS["im3"]: plot_im3(iip3, output / PLOTS["im3"]),
    }
    (output / "datasheet.rst").write_text(text)
    sizes["datasheet.rst"] = len(text.encode())
    return sizes


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lagstep_lna.datasheet")
    parser.add_argument("--root", default=".")
    parser.add_argument("--output", default="doc")
    parser.add_argument("--pdk-models", default=None)
    options = parser.parse_args(argv)

    pdk_root = os.environ.get("PDK_ROOT")
    if options.pdk_models:
        models = Path(options.pdk_models)
    elif pdk_root:
        models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    else:
        print("lagstep_lna.datasheet: PDK_ROOT is not set", file=sys.stderr)
        return 1
    sources = Sources(Path(options.root), models)
    try:
        sizes = build(sources, options.output)
    except MeasureError as error:
        print(f"lagstep_lna.datasheet: {error}", file=sys.stderr)
        return 1
    for name, size in sizes.items():
        print(f"{Path(options.output) / name}: {size} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
