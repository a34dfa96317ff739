# ============================================================================
# test_datasheet.py  datasheet readers, tables and plots
# ============================================================================
import json

import numpy as np
import pytest

from lagstep_lna import datasheet
from lagstep_lna.tables import MeasureError

CORNERS = ("typ", "slow_hot", "slow_cold", "fast_cold")


# ----------------------------------------------------------------------------
# Fixture inputs in the schemas of the runs
# ----------------------------------------------------------------------------
def write_iip3(path, offset=0.0):
    """iip3.json of make iip3, with slopes of 1 and 3 about a known intercept."""
    def tones(intercept, gain):
        level = np.array([-40.0, -35.0, -30.0])
        return {"input_dbm": level.tolist(),
                "fundamental_dbm": (level + gain).tolist(),
                "im3_dbm": (3 * level - 2 * intercept + gain).tolist()}

    record = {
        "command": "make iip3",
        "model": {corner: {"high": -12.5 + offset, "low": -3.0 + offset} for corner in CORNERS},
        "transistors": {"typ": {"high": -12.9, "low": -3.4}},
        "tones": {
            "model_typ": {"high": tones(-12.5 + offset, 20.0), "low": tones(-3.0 + offset, 8.0)},
            "transistors_typ": {"high": tones(-12.9, 20.0), "low": tones(-3.4, 8.0)},
        },
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(record))
    return record


def write_model_runs(run_folder, transistor_gains):
    """command.log of the model bench at each corner, as signoff leaves it."""
    for corner, transistors in transistor_gains.items():
        folder = run_folder / "spec" / "model" / corner
        folder.mkdir(parents=True, exist_ok=True)
        model = transistors - 0.3
        folder.joinpath("command.log").write_text(
            f"gain_high_db = {model:.4f} dB\n"
            f"gain_low_db = {model - 12.0:.4f} dB\n"
            f"step_db = 12.0 dB\n"
            f"gain_error_db = {abs(model - transistors):.4f} dB\n"
            f"gain_transistor_db = {transistors:.4f} dB\n")


CONFIG = """
[[corner]]
name    = "typ"
process = "tt"
vdd     = 1.2
temp    = 27

[[corner]]
name    = "slow_hot"
process = "ss"
vdd     = 1.08
temp    = 105
res     = "wcs"
cap     = "wcs"

[[spec]]
name   = "gain_high"
figure = "sp.gain_high_db"
min    = 15
unit   = "dB"
about  = "differential voltage gain at 2.45 GHz, high range"

[[spec]]
name   = "sdd11_high"
figure = "sp.sdd11_high_db"
max    = -9
unit   = "dB"
about  = "worst Sdd11, high range"

[[spec]]
name    = "p1db_low"
figure  = "p1db.p1db_low_dbm"
min     = -18
unit    = "dBm"
stretch = true
about   = "input 1 dB compression, low range"

[[cell]]
name       = "lna_core"
layout     = "build/gds/{cell}.gds"
extracted  = "build/pex/lna_core.spice"
parasitics = "rc"
"""

TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| differential voltage gain at 2.45 GHz, high range | at least 15 | 24.48 | dB | slow_hot | 24.48 | 26.68 | met |
| worst Sdd11, high range | at most -9 | -14.96 | dB | slow_hot | -18.7 | -14.96 | met |
| input 1 dB compression, low range | at least -18 | -8.73 | dBm | slow_hot | -8.73 | -7.91 | met (stretch) |
"""

VALUES = """row,where,value,unit,netlist
gain_high,typ,26.6833,dB,schematic
gain_high,slow_hot,24.4797,dB,schematic
sdd11_high,slow_hot,-14.9557,dB,schematic
sdd11_high,typ,-18.7034,dB,schematic
p1db_low,typ,-7.91039,dBm,schematic
p1db_low,slow_hot,-8.73348,dBm,schematic
"""


# ----------------------------------------------------------------------------
# Pad, Lg and wiring rows of both sign-off runs
# ----------------------------------------------------------------------------
# Known answers by (row, condition): the typical value and the slow_hot
# value, which is the worst of the two in every case.
PAD_VALUES = {
    ("sdd11_high_pad", "cpad=40f"): (-12.0, -10.5),
    ("sdd11_high_pad", "cpad=110f"): (-13.0, -11.5),
    ("sdd11_low_pad", "cpad=40f"): (-11.8, -10.2),
    ("sdd11_low_pad", "cpad=110f"): (-12.8, -11.2),
    ("sdd11_high_pad_lg", "cpad=40f lg_tolerance=0.97"): (-10.9, -9.6),
    ("sdd11_high_pad_lg", "cpad=40f lg_tolerance=1.03"): (-14.1, -12.3),
    ("sdd11_high_pad_lg", "cpad=110f lg_tolerance=0.97"): (-12.6, -11.0),
    ("sdd11_high_pad_lg", "cpad=110f lg_tolerance=1.03"): (-13.4, -12.0),
    ("sdd11_low_pad_lg", "cpad=40f lg_tolerance=0.97"): (-10.7, -9.4),
    ("sdd11_low_pad_lg", "cpad=40f lg_tolerance=1.03"): (-13.9, -12.1),
    ("sdd11_low_pad_lg", "cpad=110f lg_tolerance=0.97"): (-12.4, -10.8),
    ("sdd11_low_pad_lg", "cpad=110f lg_tolerance=1.03"): (-13.2, -11.8),
}

CORE_PAD_VALUES = {
    ("core_sdd11_high_pad", "cpad=40f"): (-9.8, -9.2),
    ("core_sdd11_high_pad", "cpad=110f"): (-11.5, -10.1),
    ("core_sdd11_low_pad", "cpad=40f"): (-9.6, -9.1),
    ("core_sdd11_low_pad", "cpad=110f"): (-11.3, -9.9),
}

# The wiring bench prints the same at every corner
WIRING_VALUES = {
    "wiring_rf_path": 0.62,
    "wiring_halves": 0.043,
    "wiring_tank_return": 0.35,
}

PAD_ROWS = """
[[spec]]
name   = "{name}"
figure = "sp.sdd11_{mode}_db"
max    = -9
unit   = "dB"
at     = {at}
about  = "worst Sdd11, {mode} range, {about}"
"""

WIRING_ROWS = """
[[spec]]
name   = "wiring_rf_path"
figure = "wiring.rf_path_max_ohm"
max    = 1
unit   = "ohm"
cell   = "lna_core"
about  = "largest resistance from an RF port to a device on its net"

[[spec]]
name   = "wiring_halves"
figure = "wiring.rf_path_difference_ohm"
max    = 0.2
unit   = "ohm"
cell   = "lna_core"
about  = "largest difference between the halves of one RF port path"

[[spec]]
name   = "wiring_tank_return"
figure = "wiring.tank_return_ohm"
max    = 1
unit   = "ohm"
cell   = "lna_core"
about  = "resistance between the two tank bottom plates"
"""

CORE_CONFIG = CONFIG.split("[[spec]]")[0] + """
[[cell]]
name       = "lna_core"
layout     = "build/gds/{cell}.gds"
parasitics = "rc"
"""


def pad_config(names):
    text = ""
    for name in names:
        mode = "high" if "_high_" in name else "low"
        if name.endswith("_lg"):
            at, about = '{cpad = ["40f", "110f"], lg_tolerance = [0.97, 1.03]}', "pad ends, Lg 3% off"
        else:
            at, about = '{cpad = ["40f", "110f"]}', "pad ends"
        text += PAD_ROWS.format(name=name, mode=mode, at=at, about=f"{about}, {name}")
    return text


def rows_text(config_text, values, empty=()):
    """table.md and values.csv lines of rows with known values by (row, condition)."""
    import tomllib

    rows = {row["name"]: row for row in tomllib.loads(config_text)["spec"]}
    table, lines, done = "", "", set()
    for (name, condition), (typical, slow_hot) in values.items():
        unit = rows[name]["unit"]
        for corner, value in (("typ", typical), ("slow_hot", slow_hot)):
            lines += f"{name},{corner} {condition}".rstrip() + f",{value},{unit},layout\n"
        if name not in done:
            done.add(name)
            table += (f"| {rows[name]['about']} | at most {rows[name]['max']:g} | {slow_hot} | {unit} "
                      f"| slow_hot | {min(typical, slow_hot)} | {max(typical, slow_hot)} | met |\n")
    for name in empty:
        table += f"| {rows[name]['about']} | at most {rows[name]['max']:g} |  | {rows[name]['unit']} |  |  |  | no value |\n"
    return table, lines


def write_run(folder, config_path, config_text, table, values):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "netlists").mkdir(exist_ok=True)
    (folder / "netlists" / "lna_core.spice").write_text("*\n")
    (folder / "netlists" / "lna_bias.schematic.spice").write_text("*\n")
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}, "figures": {}}))
    (folder / "spec" / "table.md").write_text(table)
    (folder / "spec" / "values.csv").write_text(values)
    config_path.write_text(config_text)


def pad_run(tmp_path, drop=()):
    """The IP run with its pad and Lg rows; drop leaves (row, condition) values out."""
    config = CONFIG + pad_config(["sdd11_high_pad", "sdd11_low_pad", "sdd11_high_pad_lg", "sdd11_low_pad_lg"])
    table, values = rows_text(config, {key: value for key, value in PAD_VALUES.items() if key not in drop})
    folder = tmp_path / "build" / "signoff" / "lna"
    write_run(folder, tmp_path / "lna.toml", config, TABLE + table, VALUES + values)
    return datasheet.Run(folder, tmp_path / "lna.toml")


def core_run(tmp_path, empty=()):
    """The drawn core's own run with its pad and wiring rows; empty rows have no value."""
    config = CORE_CONFIG + pad_config(["core_sdd11_high_pad", "core_sdd11_low_pad"]) + WIRING_ROWS
    known = dict(CORE_PAD_VALUES)
    known.update({(name, ""): (value, value) for name, value in WIRING_VALUES.items()})
    table, values = rows_text(config, {key: value for key, value in known.items() if key[0] not in empty},
                              empty)
    folder = tmp_path / "build" / "signoff" / "lna_core"
    header = "".join(TABLE.splitlines(keepends=True)[:2])
    write_run(folder, tmp_path / "lna_core.toml", config, header + table,
              "row,where,value,unit,netlist\n" + values)
    return datasheet.Run(folder, tmp_path / "lna_core.toml", datasheet.CORE_SIGNOFF)


def small_run(tmp_path, drawn=True):
    folder = tmp_path / "build" / "signoff" / "lna"
    (folder / "spec").mkdir(parents=True)
    (folder / "netlists").mkdir()
    (folder / "netlists" / ("lna_core.spice" if drawn else "lna_core.schematic.spice")).write_text("*\n")
    (folder / "netlists" / "lna_bias.schematic.spice").write_text("*\n")
    (folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "checks": {}, "figures": {}}))
    (folder / "spec" / "table.md").write_text(TABLE)
    (folder / "spec" / "values.csv").write_text(VALUES)
    config = tmp_path / "lna.toml"
    config.write_text(CONFIG)
    return datasheet.Run(folder, config)


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------
def test_missing_run_names_its_folder(tmp_path):
    sources = datasheet.Sources(tmp_path, tmp_path)
    with pytest.raises(MeasureError, match="build/signoff/lna: missing"):
        datasheet.build(sources, tmp_path / "doc")


def test_missing_iip3_record_names_it(tmp_path):
    with pytest.raises(MeasureError, match="iip3.json: missing"):
        datasheet.read_iip3(tmp_path / "build" / "iip3" / "iip3.json")


def test_garbled_iip3_record_names_it(tmp_path):
    path = tmp_path / "iip3.json"
    path.write_text('{"command": "make iip3", "model": {"typ": {"high": -12}}}')
    with pytest.raises(MeasureError, match="iip3.json: not the iip3 record"):
        datasheet.read_iip3(path)
    path.write_text("{not json")
    with pytest.raises(MeasureError, match="iip3.json: not JSON"):
        datasheet.read_iip3(path)


def test_missing_bench_figure_names_its_folder(tmp_path):
    run = small_run(tmp_path)
    write_model_runs(run.folder, {"typ": 26.7})
    with pytest.raises(MeasureError, match="spec/model/slow_hot: no run"):
        datasheet.model_gains(run)


def test_missing_row_value_names_values_file(tmp_path):
    run = small_run(tmp_path)
    with pytest.raises(MeasureError, match="values.csv: row sdd11_high has no value at cpad=40f"):
        run.row("sdd11_high", "cpad=40f")


# ----------------------------------------------------------------------------
# Figures into their tables
# ----------------------------------------------------------------------------
def test_row_lands_with_limit_typical_and_worst(tmp_path):
    run = small_run(tmp_path)
    assert run.label == "extracted, signoff run signoff/lna.toml"
    cells = datasheet.row_line(run, "gain_high", "Voltage gain, 2.45 GHz", "dB")
    assert cells == ["Voltage gain, 2.45 GHz", "at least 15 dB", "26.7 dB", "24.5 dB, slow_hot"]
    cells = datasheet.row_line(run, "sdd11_high", "Sdd11", "dB")
    assert cells[2:] == ["-18.7 dB", "-15.0 dB, slow_hot"]


def test_missed_row_is_marked(tmp_path):
    run = small_run(tmp_path)
    for entry in run.entries:
        if entry["row"] == "gain_high" and entry["where"] == "slow_hot":
            entry["met"] = False
    cells = datasheet.row_line(run, "gain_high", "Voltage gain, 2.45 GHz", "dB")
    assert cells[3] == "24.5 dB, slow_hot, MISSED"
    assert not datasheet.row_line(run, "sdd11_high", "Sdd11", "dB")[3].endswith("MISSED")


def test_schematic_run_is_labelled_schematic(tmp_path):
    run = small_run(tmp_path, drawn=False)
    assert run.label == "schematic, signoff run signoff/lna.toml"


def test_model_figures_land_in_their_table(tmp_path):
    run = small_run(tmp_path)
    write_model_runs(run.folder, {"typ": 26.68, "slow_hot": 24.48})
    gains = datasheet.model_gains(run)
    assert gains["slow_hot"] == pytest.approx((24.18, 24.48))
    text = " ".join(" ".join(datasheet.section_model(run, gains, "model.png")).split())
    assert "model and extracted, signoff run signoff/lna.toml" in text
    assert "24.2 dB" in text and "24.5 dB" in text


def test_iip3_figures_land_with_their_labels(tmp_path):
    path = tmp_path / "iip3.json"
    write_iip3(path)
    run = small_run(tmp_path)
    record = datasheet.read_iip3(path)
    text = " ".join(" ".join(datasheet.section_linearity(run, record, "im3.png")).split())
    assert "(model, make iip3)" in text and "(extracted, make iip3)" in text
    assert "-12.5 dBm" in text and "-12.9 dBm" in text
    assert "-7.91 dBm" in text and "-8.73 dBm, slow_hot" in text


@pytest.mark.parametrize("values, expected", [
    ({"typ": 26.7, "slow_hot": 24.5}, ("slow_hot", 24.5)),
    ({"slow_hot": 24.5, "typ": 26.7}, ("slow_hot", 24.5)),
])
def test_worst_of_a_least_limit_in_both_orders(values, expected):
    assert datasheet.worst(values, "at least 15") == expected


@pytest.mark.parametrize("values, expected", [
    ({"typ": -18.7, "slow_hot": -15.0}, ("slow_hot", -15.0)),
    ({"slow_hot": -15.0, "typ": -18.7}, ("slow_hot", -15.0)),
    ({"typ": 0.1, "fast_cold": -0.15}, ("fast_cold", -0.15)),
])
def test_worst_of_a_most_or_window_limit(values, expected):
    limit = "at least -0.2, at most 0.2" if "fast_cold" in values else "at most -9"
    assert datasheet.worst(values, limit) == expected


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------
def test_plots_are_small_pngs(tmp_path):
    write_iip3(tmp_path / "iip3.json")
    record = datasheet.read_iip3(tmp_path / "iip3.json")
    run = small_run(tmp_path)
    write_model_runs(run.folder, {"typ": 26.68, "slow_hot": 24.48})
    for name, draw in (("im3.png", lambda path: datasheet.plot_im3(record, path)),
                       ("model.png", lambda path: datasheet.plot_model(run, datasheet.model_gains(run), path))):
        path = tmp_path / name
        size = draw(path)
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < size == path.stat().st_size < datasheet.PNG_LIMIT


def add_network_runs(run, ngspice):
    """sp tables of a known RLC 4-port and a flat noise sweep at each corner."""
    from conftest import CASES

    folder = ngspice((CASES / "rlc_4port.sp").read_text())
    table = (folder / "sp_case.txt").read_text()
    for corner in run.corner_names:
        sp = run.bench_folder("sp", corner)
        sp.mkdir(parents=True, exist_ok=True)
        for mode in datasheet.RANGES:
            (sp / f"sp_{mode}.txt").write_text(table)
        noise_folder = run.bench_folder("noise", corner)
        noise_folder.mkdir(parents=True, exist_ok=True)
        rows = [f" {2.30e9 + step * 1e7:.6e}  {4.8e-10 + step * 1e-12:.6e}" for step in range(31)]
        (noise_folder / "noise_sweep.txt").write_text("\n".join(rows) + "\n")


def test_sdd_of_a_known_network(tmp_path, ngspice):
    # Each half is 20 ohm, 5 nH and 1 pF in series between 50 ohm ports, so
    # the differential pair sees 2 Z in series between 100 ohm ports.
    run = small_run(tmp_path)
    add_network_runs(run, ngspice)
    frequency, sdd11, sdd21, _ = datasheet.read_sp(run.bench_folder("sp", "typ"), "high")
    omega = 2 * np.pi * frequency
    series = 2 * (20 + 1j * omega * 5e-9 + 1 / (1j * omega * 1e-12))
    assert np.allclose(sdd21, 200 / (200 + series), atol=1e-3)
    assert np.allclose(sdd11, series / (200 + series), atol=1e-3)


def test_network_plots_are_small_pngs(tmp_path, ngspice):
    run = small_run(tmp_path)
    add_network_runs(run, ngspice)
    for name, draw in (("gain.png", datasheet.plot_gain), ("noise.png", datasheet.plot_noise)):
        path = tmp_path / name
        size = draw(run, path)
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert 5_000 < size == path.stat().st_size < datasheet.PNG_LIMIT


# ----------------------------------------------------------------------------
# Inputs named in the order the generator reads them
# ----------------------------------------------------------------------------
GRID_PAGE = """.. Generated by make corners. Do not edit.

The tables give every row at every combination of the grid, with
lna_core drawn and extracted and lna_bias simulated from the schematic.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_1v08_105c
     - typ
   * - gain_high (dB)
     - at least 15
     - 24.48
     - 26.68
"""

MAGIC = """.subckt lna_core inp inn outp outn
Cw0 gp vss 30f
Cw1 gn vss 31f
X1 gp drn cap_cmim l=2.5u w=2.5u
.ends
"""


def test_each_missing_input_is_named(tmp_path):
    run = small_run(tmp_path)
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "lna.toml").write_text(CONFIG)
    sources = datasheet.Sources(tmp_path, tmp_path)
    steps = [
        ("doc/corners.rst", lambda: (tmp_path / "doc").mkdir() or
         (tmp_path / "doc" / "corners.rst").write_text(GRID_PAGE)),
        ("build/pex/lna_core.magic.spice", lambda: (tmp_path / "build" / "pex").mkdir() or
         (tmp_path / "build" / "pex" / "lna_core.magic.spice").write_text(MAGIC)),
        ("build/iip3/iip3.json", lambda: write_iip3(tmp_path / "build" / "iip3" / "iip3.json")),
        ("doc/linearity.rst", lambda: (tmp_path / "doc" / "linearity.rst").write_text("..\n")),
        ("spec/model/typ: no run", lambda: write_model_runs(run.folder, {"typ": 26.7, "slow_hot": 24.5})),
        ("build/gds/lna_core.gds: missing", None),
    ]
    for name, supply in steps:
        with pytest.raises(MeasureError, match=name):
            datasheet.build(sources, tmp_path / "out")
        if supply:
            supply()
    assert not (tmp_path / "out" / "datasheet.rst").exists()


def test_grid_worst_reads_the_corner_page(tmp_path):
    path = tmp_path / "corners.rst"
    path.write_text(GRID_PAGE)
    grid, kind = datasheet.read_grid(path)
    assert kind == "extracted"
    assert datasheet.grid_worst(grid, "gain_high", "dB") == ("ss_1v08_105c", 24.48, [])
    with pytest.raises(MeasureError, match="no row nf_high"):
        datasheet.grid_worst(grid, "nf_high", "dB")

    path.write_text(GRID_PAGE.replace("     - 24.48", "     - FAIL 14.2"))
    grid, _ = datasheet.read_grid(path)
    assert datasheet.grid_worst(grid, "gain_high", "dB") == ("ss_1v08_105c", 14.2, ["ss_1v08_105c"])
    path.write_text(GRID_PAGE.replace("     - 24.48", "     - 24.4x"))
    with pytest.raises(MeasureError, match="corners.rst: row gain_high \\(dB\\) reads '24.4x'"):
        datasheet.read_grid(path)


def test_capacitance_against_budget(tmp_path):
    path = tmp_path / "core.spice"
    path.write_text(MAGIC.replace("X1 gp drn", "Cw2 gp drn 0.7f\nCw3 gn drp 0.7f\n"
                                  "Cw4 outp vss 35f\nCw5 outn vss 35f\nCw6 drp vss 34f\n"
                                  "Cw7 drn vss 34f\nCw8 casp vss 43f\nCw9 casn vss 44f\n"
                                  "Cw10 gp drp 2.6f\nCw11 gn drn 2.8f\nX2 gn drp cap_cmim l=2.5u w=2.5u\nX1 gp drn"))
    wiring, mims = datasheet.read_capacitors(path)
    rows = {key: (positive, negative) for key, _, positive, negative in
            datasheet.capacitance_table(wiring, mims, lambda width, length: 1.5 * width * length)}
    assert rows["gate"] == pytest.approx((30 + 0.7 + 2.6, 31 + 0.7 + 2.8))
    assert rows["gate_drain"] == pytest.approx((2.6, 2.8))
    assert rows["neutralisation"] == pytest.approx((1.5 * 6.25 + 0.7, 1.5 * 6.25 + 0.7))
    assert rows["cascode"] == pytest.approx((43, 44))


def test_mim_from_the_kit_terms():
    import os

    models = os.environ.get("PDK_ROOT")
    assert models, "PDK_ROOT is not set"
    folder = f"{models}/ihp-sg13g2/libs.tech/ngspice/models"
    # 1.5 fF/um2 over 6.25 um2 and 40 aF/um along 10 um of edge
    assert datasheet.mim_femtofarad(folder, 2.5, 2.5) == pytest.approx(9.775, abs=1e-3)
    with pytest.raises(MeasureError, match="cornerCAP.lib: missing"):
        datasheet.mim_femtofarad("/nonexistent", 2.5, 2.5)


# ----------------------------------------------------------------------------
# Pad, Lg and wiring tables
# ----------------------------------------------------------------------------
PADS = ["cpad=40f", "cpad=110f"]


def test_pad_and_lg_rows_land_by_netlist(tmp_path):
    run, core = pad_run(tmp_path), core_run(tmp_path)
    assert run.netlist() == "merged extracted core"
    assert core.netlist() == "per-finger extracted core"
    assert core.label == "extracted, signoff run signoff/lna_core.toml"
    body = datasheet.pad_rows(run, core, PADS)
    assert len(body) == 2 * 2 * 4
    assert body[:4] == [
        ["High range, 40 fF", "nominal", "merged extracted core", "at most -9 dB", "-12.0 dB", "-10.5 dB, slow_hot"],
        ["High range, 40 fF", "3 % low", "merged extracted core", "at most -9 dB", "-10.9 dB", "-9.60 dB, slow_hot"],
        ["High range, 40 fF", "3 % high", "merged extracted core", "at most -9 dB", "-14.1 dB", "-12.3 dB, slow_hot"],
        ["High range, 40 fF", "nominal", "per-finger extracted core", "at most -9 dB", "-9.80 dB", "-9.20 dB, slow_hot"],
    ]
    assert body[-1] == ["Low range, 110 fF", "nominal", "per-finger extracted core", "at most -9 dB",
                        "-11.3 dB", "-9.90 dB, slow_hot"]


def test_missing_lg_value_fails(tmp_path):
    run = pad_run(tmp_path, drop=[("sdd11_low_pad_lg", "cpad=110f lg_tolerance=1.03")])
    with pytest.raises(MeasureError, match="row sdd11_low_pad_lg has no value at cpad=110f lg_tolerance=1.03"):
        datasheet.pad_rows(run, core_run(tmp_path), PADS)


def test_core_pad_row_without_value_fails(tmp_path):
    core = core_run(tmp_path, empty=["core_sdd11_high_pad"])
    with pytest.raises(MeasureError, match="row core_sdd11_high_pad has no value at cpad=40f"):
        datasheet.pad_rows(pad_run(tmp_path), core, PADS)


def test_wiring_rows_land_with_limits(tmp_path):
    core = core_run(tmp_path)
    assert datasheet.wiring_rows(core) == [
        ["Largest resistance, RF port to a device on its net", "at most 1 ohm", "0.620 ohm", "met"],
        ["Largest difference between the halves of a port path", "at most 0.2 ohm", "0.0430 ohm", "met"],
        ["Tank return, between the two bottom plates", "at most 1 ohm", "0.350 ohm", "met"],
    ]
    capacitance = [("gate", "gp, gn", 8.0, 8.2)]
    lines = datasheet.section_layout(capacitance, (120.0, 90.0), ({"drc": "passed"}, "OPEN"),
                                     "build/pex/lna_core.magic.spice", core)
    text = " ".join(" ".join(lines).split())
    assert "Both sign-off runs simulate the drawn core with the wiring resistance" in text
    assert "(extracted, signoff run signoff/lna_core.toml)" in text
    assert "0.0430 ohm" in text and "retuned" not in text


@pytest.mark.parametrize("name", list(WIRING_VALUES))
def test_missing_wiring_row_fails(tmp_path, name):
    core = core_run(tmp_path, empty=[name])
    with pytest.raises(MeasureError, match=f"values.csv: row {name} has no value"):
        datasheet.wiring_rows(core)

