# ============================================================================
# iip3.py  two-tone command bench and the linearity datasheet
# ============================================================================
import argparse
import json
import os
import sys
import textwrap
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import spice, twotone
from .benches import measure_p1db
from .tables import MeasureError, read_range

DECK = spice.ROOT / "benches" / "twotone.sp"
SOURCE = spice.ROOT / "benches" / "source.spice"
RANGES = {"high": 1, "low": 0}
LEVELS_DBM = (-40.0, -35.0, -30.0)
TONES_FILE = "iip3_tones.json"
COMMAND = "make iip3"
# The kit's rating of sg13_lv devices against the compression points, said
# alike here and in the datasheet.
DEVICE_RATING = (
    "The PDK rates sg13_lv devices to 1.6 V between any two terminals. Near the "
    "compression point of either range the cascodes exceed that rating, so the "
    "compression points characterise the circuit and are not a rated input level. No "
    "rated input level is given until a run of the project's own sets one.")



# ----------------------------------------------------------------------------
# Runs of one corner
# ----------------------------------------------------------------------------
def prepare(surroundings, transistors):
    """Include text of the IP in the bench surroundings, and its compiled models."""
    if transistors:
        includes, osdi = surroundings.transistors(), []
    else:
        from . import model
        prepared = model.prepare(surroundings, surroundings.folder / "model")
        includes, osdi = prepared.includes, list(prepared.osdi)
    if not includes.endswith("\n"):
        includes += "\n"
    return includes + f".include {SOURCE}\n", osdi


def run_level(folder, deck, includes, osdi, mode, level):
    """One two-tone run, its powers and its run time."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "twotone_ip.spice").write_text(includes)
    (folder / "twotone_level.spice").write_text(
        f".param level_dbm = {level:g}\n.param gsel      = {RANGES[mode]}\n")
    started = time.monotonic()
    spice.run(deck, folder, osdi=osdi)
    seconds = time.monotonic() - started
    if read_range(folder) != mode:
        raise MeasureError(f"{folder}: ran the {read_range(folder)} range, not {mode}")
    return twotone.read_run(folder), seconds


def measure(surroundings, transistors, jobs=1, levels=LEVELS_DBM):
    """Tones and intercept of both ranges at the corner of the surroundings."""
    includes, osdi = prepare(surroundings, transistors)
    if not DECK.is_file():
        raise MeasureError(f"{DECK}: missing")
    deck = DECK.read_text()

    cases = [(mode, index, level) for mode in RANGES for index, level in enumerate(levels)]
    pool = ThreadPoolExecutor(max_workers=max(1, jobs))
    try:
        futures = {case: pool.submit(run_level, surroundings.folder / f"twotone_{case[0]}_{case[1]}",
                                     deck, includes, osdi, case[0], case[2])
                   for case in cases}
        results = {case: future.result() for case, future in futures.items()}
    finally:
        # A failed run cancels those not yet started
        pool.shutdown(cancel_futures=True)

    record = {"source": "transistors" if transistors else "model",
              "corner": surroundings.corner, "vdd": surroundings.vdd, "temp": surroundings.temp,
              "failures": []}
    for mode in RANGES:
        rows = [results[(mode, index, level)][0] for index, level in enumerate(levels)]
        tones = {key: [row[key] for row in rows]
                 for key in ("input_dbm", "fundamental_dbm", "im3_dbm",
                             "im3_lower_dbm", "im3_upper_dbm", "floor_dbm")}

        # A range whose slopes are refused keeps its tones, for the record
        iip3 = None
        slopes = (twotone.slope(tones["input_dbm"], tones["fundamental_dbm"]),
                  twotone.slope(tones["input_dbm"], tones["im3_dbm"]))
        try:
            iip3, slopes = twotone.intercept(tones["input_dbm"], tones["fundamental_dbm"],
                                             tones["im3_dbm"])
        except MeasureError as error:
            record["failures"].append(f"{mode} range: {error}")
        tones.update(iip3_dbm=iip3, fundamental_slope=slopes[0], im3_slope=slopes[1],
                     run_seconds=[results[(mode, index, level)][1]
                                  for index, level in enumerate(levels)])
        record[mode] = tones
    return record


def run_bench(transistors, jobs):
    surroundings = spice.Surroundings()
    record = measure(surroundings, transistors, jobs)
    (surroundings.folder / TONES_FILE).write_text(json.dumps(record, indent=2) + "\n")
    if record["failures"]:
        raise MeasureError("; ".join(record["failures"]))
    for mode in RANGES:
        tones = record[mode]
        print(f"iip3_{mode}_dbm = {tones['iip3_dbm']:.6g} dBm")
        print(f"gain_{mode}_db = {tones['fundamental_dbm'][0] - tones['input_dbm'][0]:.6g} dB")
        print(f"fundamental_slope_{mode} = {tones['fundamental_slope']:.4f}")
        print(f"im3_slope_{mode} = {tones['im3_slope']:.4f}")


# ----------------------------------------------------------------------------
# Datasheet of make iip3
# ----------------------------------------------------------------------------
MODEL_CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")
TRANSISTOR_CORNERS = ("typ",)


def read_tones(folder):
    """The tones record of one signoff sim run folder."""
    found = sorted(Path(folder).glob(f"**/{TONES_FILE}"))
    if not found:
        raise MeasureError(f"{folder}: no {TONES_FILE}")
    if len(found) > 1:
        raise MeasureError(f"{folder}: {len(found)} files {TONES_FILE}, expected 1")
    try:
        record = json.loads(found[0].read_text())
    except json.JSONDecodeError as error:
        raise MeasureError(f"{found[0]}: {error}") from None
    for mode in RANGES:
        tones = record.get(mode)
        if not isinstance(tones, dict):
            raise MeasureError(f"{found[0]}: no {mode} range")
        for key in ("input_dbm", "fundamental_dbm", "im3_dbm", "iip3_dbm", "run_seconds"):
            if key not in tones:
                raise MeasureError(f"{found[0]}: {mode} range has no {key}")
    return record


def p1db(root, corner, mode):
    """P1dB of one range from the p1db bench run of make iip3, or None."""
    found = sorted((Path(root) / f"p1db_{corner}_{mode}").glob("**/p1db.txt"))
    if len(found) != 1:
        return None
    try:
        figures = measure_p1db(found[0].parent)
    except MeasureError:
        return None
    values = [value for name, value, _ in figures if name == f"p1db_{mode}_dbm"]
    return values[0] if values else None


def failure(folder):
    """Last line of a failed command bench's log, where it left one."""
    logs = sorted(folder.glob("**/command.log"))
    if len(logs) != 1:
        return None
    lines = [line.strip() for line in logs[0].read_text(errors="replace").splitlines() if line.strip()]
    return lines[-1].replace(f"{spice.ROOT}/", "") if lines else None


def collect(root):
    """Every run of make iip3 under root, with the reason for each one missing."""
    runs, missing = {}, {}
    for source, corners in (("model", MODEL_CORNERS), ("transistors", TRANSISTOR_CORNERS)):
        for corner in corners:
            name = f"{source}_{corner}"
            try:
                runs[name] = read_tones(Path(root) / name)
            except MeasureError as error:
                missing[name] = failure(Path(root) / name) or str(error)
                continue
            if runs[name].get("failures"):
                missing[name] = "; ".join(runs[name]["failures"])
    return runs, missing


def summary(runs):
    """The contents of iip3.json."""
    result = {"command": COMMAND, "model": {}, "transistors": {}, "tones": {}}
    for source, corners in (("model", MODEL_CORNERS), ("transistors", TRANSISTOR_CORNERS)):
        for corner in corners:
            name = f"{source}_{corner}"
            record = runs.get(name)
            result[source][corner] = {mode: record[mode]["iip3_dbm"] if record else None
                                      for mode in RANGES}
            if record:
                result["tones"][name] = {mode: {key: record[mode][key] for key in
                                                ("input_dbm", "fundamental_dbm", "im3_dbm")}
                                         for mode in RANGES}
    return result


def figure(value, unit="dBm"):
    return "no value" if value is None else f"{value:.1f} {unit}"


def list_table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def section(number, title):
    heading = f"{number}. {title}"
    return ["", heading, "-" * len(heading), ""]


def paragraph(text):
    return textwrap.wrap(text, 72, break_on_hyphens=False)


def tones_section(runs):
    """Levels, powers and fitted slopes of every run."""
    lines = section(3, "Tones")
    lines += paragraph(
        "The levels and output powers behind each intercept are listed below. "
        "Input is the available power of one tone from the 100 ohm differential "
        "source. Output powers are the peak differential output voltage v(outp,outn) "
        "referred to 100 ohm as v^2/(2 x 100 ohm), so the fundamental minus the "
        "input is the gain over half the source EMF. The fundamental is the mean "
        "of both tones, and IM3 the stronger of the products at 2.44 and 2.47 GHz.") + [""]
    body = []
    for name, record in runs.items():
        for mode in RANGES:
            tones = record[mode]
            for index, level in enumerate(tones["input_dbm"]):
                body.append([name, mode, f"{level:.1f}", f"{tones['fundamental_dbm'][index]:.2f}",
                             f"{tones['im3_dbm'][index]:.2f}", f"{tones['run_seconds'][index]:.0f}"])
    if not body:
        lines += ["No run gave tones."]
        return lines
    lines += list_table(["Run", "Range", "Input (dBm)", "Fundamental (dBm)", "IM3 (dBm)",
                         "Run time (s)"], body)
    lines += [""] + paragraph(
        "Run time is the wall-clock time of one ngspice run, with two runs at once. "
        "The slopes fitted to these levels are given below with the intercept "
        "that they give.") + [""]
    body = []
    for name, record in runs.items():
        for mode in RANGES:
            tones = record[mode]
            slopes = [tones.get(key) for key in ("fundamental_slope", "im3_slope")]
            body.append([name, mode] + ["not recorded" if value is None else f"{value:.3f}"
                                        for value in slopes] + [figure(tones["iip3_dbm"])])
    lines += list_table(["Run", "Range", "Fundamental slope", "IM3 slope", "IIP3"], body)
    return lines


def document(root, result, runs, missing):
    """doc/linearity.rst from the runs of make iip3."""
    model, transistors = result["model"], result["transistors"]
    lines = [f".. Generated by {COMMAND} (python -m lagstep_lna.iip3 table). Do not edit.",
             "", "Linearity", "=========", ""]
    lines += paragraph(
        "Two sources of third-order distortion set the intercept of lagstep-lna. "
        "The M1 transconductance sits ahead of the range split and is shared by "
        "both ranges. The cascodes' Vds headroom sits behind it, and the high "
        "range, whose output swing is four times that of the low range, meets it "
        "about 12 dB of input earlier. The two ranges therefore read the same "
        "intercept only where the input stage dominates. The stretch row iip3_high "
        "of the specification asks for at least -10 dBm in the high range on the "
        "behavioural model.")

    lines += section(1, "IIP3 on the model")
    lines += ["The table gives the input-referred intercept of both ranges on the "
              "behavioural model at the corners of the specification."]
    lines = lines[:-1] + paragraph(lines[-1]) + [""]
    body = []
    for corner in MODEL_CORNERS:
        values = model[corner]
        body.append([corner, figure(values["high"]), figure(values["low"])])
    lines += list_table(["Corner", "IIP3, high range", "IIP3, low range"], body)

    lines += section(2, "Model against transistors")
    lines += paragraph(
        "The same two-tone runs on the transistors, with lna_core extracted and "
        "the other blocks from the schematic, check the model once at typ, as "
        "the table shows.") + [""]
    body = []
    for mode in RANGES:
        on_model, on_transistors = model["typ"][mode], transistors["typ"][mode]
        difference = (None if on_model is None or on_transistors is None
                      else on_model - on_transistors)
        body.append([mode, figure(on_model), figure(on_transistors), figure(difference, "dB")])
    lines += list_table(["Range", "Model", "Transistors (extracted core)",
                         "Model minus transistors"], body)

    lines += tones_section(runs)

    lines += section(4, "Compression")
    lines += paragraph(
        "For comparison with the intercepts, the table gives the input 1 dB "
        "compression point of both ranges from the p1db bench at the same corners, "
        "on the transistors with lna_core extracted.") + [""]
    body = [[corner] + [figure(p1db(root, corner, mode)) for mode in RANGES]
            for corner in MODEL_CORNERS]
    lines += list_table(["Corner", "P1dB, high range", "P1dB, low range"], body)
    lines += [""] + paragraph(DEVICE_RATING)

    lines += section(5, "Measurement")
    lines += paragraph(
        f"The tones come from the 100 ohm differential source of the benches, each "
        f"of the same available power. Each level and range is a run of its own, "
        f"at {', '.join(f'{level:g}' for level in LEVELS_DBM)} dBm a tone, which "
        f"lies well below the compression of either range. The tones start at "
        f"settle_time (1 us) from power-up, and the spectrum is taken over one "
        f"period of the 10 MHz spacing (100 ns) that begins 20 ns later, so every "
        f"tone and product falls on a bin. Lines of slope 1 and 3 are fitted to "
        f"the fundamental and IM3 against the input, and their crossing is the "
        f"IIP3. A run fails where the fitted slopes lie outside "
        f"{twotone.FUNDAMENTAL_SLOPE[0]:g} to {twotone.FUNDAMENTAL_SLOPE[1]:g} and "
        f"{twotone.IM3_SLOPE[0]:g} to {twotone.IM3_SLOPE[1]:g}, or where IM3 lies "
        f"within {twotone.FLOOR_MARGIN_DB:g} dB of the highest bin from 2.0 to "
        f"2.4 GHz or from 2.51 to 2.9 GHz.")
    lines += [""] + paragraph(
        "The time step is held at 2.5 ps through the whole run, because a step "
        "that follows the waveform makes products of its own. In the high range "
        "at typ on the transistors, at -40 dBm a tone, the step control of trtol=1 "
        "read IM3 34 dB high, and a fixed 5 ps step read it 0.9 dB below the "
        "2.5 ps run. Since the error of the gear method falls with the square of "
        "the step, the 2.5 ps run is taken to be within about 0.3 dB of IM3, or "
        "0.15 dB of IIP3. This is an estimate from two step sizes at one level, "
        "not a converged result.")

    if missing:
        lines += section(6, "Runs that gave no result")
        lines += paragraph(
            "The runs below gave no intercept, and their figures read no value. A run "
            "whose slopes were refused still lists its tones and slopes above.") + [""]
        lines += list_table(["Run", "Reason"], [[name, reason] for name, reason in missing.items()])
    return "\n".join(lines) + "\n"


def write_table(root, output, page):
    runs, missing = collect(root)
    result = summary(runs)
    Path(output).write_text(json.dumps(result, indent=2) + "\n")
    Path(page).write_text(document(root, result, runs, missing))
    for name, reason in missing.items():
        print(f"lagstep_lna.iip3: {name}: {reason}", file=sys.stderr)
    return 1 if missing else 0


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------
def main(argv=None):
    parser = argparse.ArgumentParser(prog="lagstep_lna.iip3")
    parser.add_argument("--transistors", action="store_true",
                        help="run the two-tone decks on the transistors, not the model")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("IIP3_JOBS", "1")),
                        help="ngspice runs at once")
    parser.add_argument("table", nargs="*", metavar="table ROOT JSON RST",
                        help="write iip3.json and the datasheet from the runs under ROOT")
    options = parser.parse_args(argv)

    try:
        if options.table:
            if len(options.table) != 4 or options.table[0] != "table":
                parser.error("expected: table ROOT JSON RST")
            return write_table(*options.table[1:])
        run_bench(options.transistors, options.jobs)
    except (MeasureError, spice.SimulationError) as error:
        print(f"lagstep_lna.iip3: {error}", file=sys.stderr)
        return 1
    except ImportError as error:
        print(f"lagstep_lna.iip3: the model cannot be prepared: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
