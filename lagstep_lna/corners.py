# ============================================================================
# corners.py  corner grid runs and their table
# ============================================================================
import argparse
import csv
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from .tables import MeasureError

COMMAND = "make corners"

# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------
# Each process runs on the corner of the configuration that carries its
# passives, with vdd and temp set from the command line.
PROCESS_CORNERS = {"ss": "slow_hot", "tt": "typ", "ff": "fast_cold"}
SUPPLIES = {"1v08": 1.08, "1v32": 1.32}
TEMPERATURES = {"m40c": -40, "105c": 105}


def grid():
    """Combination name mapped to its corner and --at settings."""
    combinations = {}
    for process, corner in PROCESS_CORNERS.items():
        for supply, vdd in SUPPLIES.items():
            for temperature, temp in TEMPERATURES.items():
                combinations[f"{process}_{supply}_{temperature}"] = (corner, vdd, temp)
    combinations["ss_bcs_1v08_105c"] = ("slow_best_passives", None, None)
    combinations["ff_wcs_1v32_m40c"] = ("fast_worst_passives", None, None)
    combinations["typ"] = ("typ", None, None)
    return combinations


def arguments(name):
    """signoff sim options of one combination."""
    combinations = grid()
    if name not in combinations:
        raise MeasureError(f"{name}: not a combination of the grid")
    corner, vdd, temp = combinations[name]
    words = ["--corner", corner]
    if vdd is not None:
        words += ["--at", f"vdd={vdd}", "--at", f"temp={temp}"]
    return words


def benches(config):
    """Bench names of a sign-off configuration, in its order."""
    names = [bench["name"] for part in load_config(config) for bench in part.get("bench", [])]
    if not names:
        raise MeasureError(f"{config}: no benches")
    return names


# ----------------------------------------------------------------------------
# Reading the runs
# ----------------------------------------------------------------------------
def load_config(config):
    """A configuration with its included files, as one list of tables."""
    path = Path(config)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open("rb") as handle:
        data = tomllib.load(handle)
    parts = []
    for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
        parts += load_config(include)
    return parts + [data]


def row_labels(config):
    """Row names of a configuration, grouped by the text table.md shows for them."""
    labels = {}
    for part in load_config(config):
        for row in part.get("spec", []):
            labels.setdefault(row.get("about", row["name"]), []).append(row["name"])
    return labels


def read_verdicts(folder):
    """Label, limit, unit and status of each row, from a run's spec/table.md."""
    path = Path(folder) / "spec" / "table.md"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    rows = []
    for line in path.read_text().splitlines():
        # Cells may hold escaped pipes (|delta|)
        inner = line.strip()[1:-1] if line.strip().startswith("|") else line
        cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", inner)]
        if len(cells) != 8 or cells[0] in ("Row", "---"):
            continue
        rows.append({"label": cells[0], "limit": cells[1], "unit": cells[3], "status": cells[7]})
    if not rows:
        raise MeasureError(f"{path}: no rows")
    return rows


def read_values(folder):
    """Rows of a run's spec/values.csv, as (row, where, value, unit)."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table")
        values = []
        for line in reader:
            try:
                number = float(line["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: row {line.get('row')} has no number") from None
            values.append((line["row"], line["where"], number, line["unit"]))
    return values


def read_run(folder, labels):
    """Every row of one run with its value, limit and verdict.

    table.md names a row by its about text, which two rows can share, so
    each of its lines takes the first unused row of that text, preferring
    one that has values.
    """
    values = read_values(folder)
    verdicts = read_verdicts(folder)
    measured = {row for row, _, _, _ in values}
    used = set()
    run = []
    for verdict in verdicts:
        candidates = [name for name in labels.get(verdict["label"], []) if name not in used]
        if not candidates:
            raise MeasureError(f"{folder}: row '{verdict['label']}' is not in the configuration")
        with_values = [name for name in candidates if name in measured]
        name = (with_values or candidates)[0]
        used.add(name)
        # A row with no limit is measured and reported, never met or missed
        met = verdict["status"].startswith(("met", "measured"))
        entries = [entry for entry in values if entry[0] == name]
        if not entries:
            run.append({"row": name, "where": "", "value": None, "unit": verdict["unit"],
                        "limit": verdict["limit"], "met": False, "status": verdict["status"]})
        for row, where, value, unit in entries:
            run.append({"row": row, "where": where, "value": value, "unit": unit,
                        "limit": verdict["limit"], "met": met, "status": verdict["status"]})
    missing = measured - used
    if missing:
        raise MeasureError(f"{folder}: rows {', '.join(sorted(missing))} have values but no verdict")
    return run


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------
GROUPS = [
    ("ss", "Slow process, worst-case passives unless named bcs"),
    ("tt", "Typical process and passives"),
    ("ff", "Fast process, best-case passives unless named wcs"),
]


def netlists(folder):
    """Cells simulated from their layout and from their schematic in a run."""
    files = sorted((Path(folder) / "netlists").glob("*.spice"))
    if not files:
        raise MeasureError(f"{folder}/netlists: no netlists")
    drawn = [f.name[:-len(".spice")] for f in files if not f.name.endswith(".schematic.spice")]
    schematic = [f.name[:-len(".schematic.spice")] for f in files if f.name.endswith(".schematic.spice")]
    return drawn, schematic


def condition(where):
    """What a value's place adds to its corner, such as cpad=4e-14."""
    words = where.split()[1:]
    return " ".join(word for word in words if not word.startswith(("temp=", "vdd=")))


def group_of(name):
    prefix = name.split("_")[0]
    return "tt" if prefix == "typ" else prefix


def cell_text(entry):
    if entry["value"] is None:
        return "FAIL, no value"
    text = f"{entry['value']:.4g}"
    return text if entry["met"] else f"FAIL {text}"


def grid_rows(runs):
    """Row label and limit mapped to the cell text of each run."""
    rows = {}
    for name, run in runs.items():
        for entry in run:
            unit = f" ({entry['unit']})" if entry["unit"] else ""
            label = f"{entry['row']}{unit} {condition(entry['where'])}".rstrip()
            key = (label, entry["limit"])
            rows.setdefault(key, {})[name] = cell_text(entry)
    return rows


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def mismatch_lines(run):
    """Least and largest value of each row over the samples of one run."""
    groups = {}
    for entry in run:
        unit = f" ({entry['unit']})" if entry["unit"] else ""
        label = f"{entry['row']}{unit}"
        groups.setdefault((label, entry["limit"]), []).append(entry)
    body = []
    for (label, limit), entries in groups.items():
        values = [entry["value"] for entry in entries if entry["value"] is not None]
        met = bool(values) and all(entry["met"] for entry in entries)
        least = f"{min(values):.4g}" if values else "no value"
        largest = f"{max(values):.4g}" if values else "no value"
        verdict = "reported" if limit == "no limit" else "met"
        body.append([label, limit, least, largest, str(len(values)), verdict if met else "FAIL"])
    return list_table(["Row", "Limit", "Least", "Largest", "Values", "Verdict"], body)


def table(root, names, config):
    """reStructuredText page of every row at every combination."""
    labels = row_labels(config)
    runs = {}
    cells = None
    for name in names:
        folder = Path(root) / name
        if not folder.is_dir():
            raise MeasureError(f"{folder}: no run")
        runs[name] = read_run(folder, labels)
        seen = netlists(folder)
        if cells is not None and seen != cells:
            raise MeasureError(f"{folder}: other netlists than the runs before it")
        cells = seen
    drawn, schematic = cells

    lines = [
        f".. Generated by {COMMAND} (python -m lagstep_lna.corners table). Do not edit.",
        "",
        "Corner grid",
        "===========",
        "",
    ] + textwrap.wrap(
        "The tables give every row of the sign-off configuration at every "
        "combination of the grid, with "
        + (f"{', '.join(drawn)} drawn and extracted and " if drawn else "")
        + f"{', '.join(schematic)} simulated from the schematic. "
        "A combination is named by process, supply and temperature "
        "(ss_1v08_m40c is ss at 1.08 V and -40 C). A value is marked FAIL "
        "where its row missed its limit or gave no value at that combination.", 72)
    number = 0
    for group, title in GROUPS:
        members = [name for name in runs if group_of(name) == group]
        if not members:
            continue
        number += 1
        heading = f"{number}. {title}"
        rows = grid_rows({name: runs[name] for name in members})
        body = [[label, limit] + [row.get(name, "not run") for name in members]
                for (label, limit), row in rows.items()]
        lines += ["", heading, "-" * len(heading), "",
                  f"The table below gives the {len(members)} combinations of this group.", ""]
        lines += list_table(["Row", "Limit"] + members, body)
    others = [name for name in runs if group_of(name) not in dict(GROUPS)]
    for name in others:
        number += 1
        heading = f"{number}. {name}"
        lines += ["", heading, "-" * len(heading), "",
                  f"The table below gives the least and largest value of each row in the run {name}.", ""]
        lines += mismatch_lines(runs[name])
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="lagstep_lna.corners")
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("names")
    one = commands.add_parser("arguments")
    one.add_argument("name")
    listing = commands.add_parser("benches")
    listing.add_argument("config")
    writer = commands.add_parser("table")
    writer.add_argument("config")
    writer.add_argument("root")
    writer.add_argument("output")
    writer.add_argument("names", nargs="+")
    options = parser.parse_args(argv)

    try:
        if options.command == "names":
            print(" ".join(grid()))
        elif options.command == "arguments":
            print(" ".join(arguments(options.name)))
        elif options.command == "benches":
            print(" ".join(benches(options.config)))
        else:
            text = table(options.root, options.names, options.config)
            Path(options.output).write_text(text)
    except MeasureError as error:
        print(f"lagstep_lna.corners: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
