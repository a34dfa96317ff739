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
