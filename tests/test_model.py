# ============================================================================
# test_model.py  model card, core devices and gain reading
# ============================================================================
import re
from pathlib import Path

import numpy as np
import pytest

from lagstep_lna import model, spice
from lagstep_lna.tables import MeasureError

CORE = """.subckt lna_core inp inn outp outn srcp srcn drp drn casp casn vbias vcas steer steer_b vdd vss
XM2P outp vcas casp vss sg13_lv_nmos w=48u l=0.26u ng=12
XM3P vdd steer casp vss sg13_lv_nmos w=144u l=0.26u ng=36
XM4P outp steer_b casp vss sg13_lv_nmos w=144u l=0.26u ng=36
XM1P drp gp srcp vss sg13_lv_nmos w=159.84u l=0.13u ng=36 rfmode=1
X12 outp vss cap_cmim l=26.5u w=26.5u
X69 gp inp cap_cmim l=40u w=40u
X64 gp drn cap_cmim l=2.5u w=2.5u
X214 gp vbias vss rppd l=50u w=0.5u b=0
Cw11 casp outp 1.65443e-14
.ends
"""

TOP = """.subckt lna inp inn outp outn gsel iref vdd vss
xcore inp inn outp outn srcp srcn drp drn casp casn vbias vcas steer steer_b vdd vss lna_core
XLdp vdd outp vss ind_q l=3n q=10
XLisp drp casp vss ind_q l=0.4n q=10
XLsp srcp vss vss ind_q l=1.6n q=10
.ends
"""


@pytest.fixture
def core(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    cells = tmp_path / "cells.spice"
    cells.write_text(CORE)
    top = tmp_path / "lna.spice"
    top.write_text(TOP)
    monkeypatch.setattr(model, "TOP_NETLIST", top)
    environ = {"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(cells),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    return model.Core(spice.Surroundings(environ))


def test_output_devices_hold_the_trio_tank_m1_and_lis(core):
    text = core.output_devices()
    assert "XM2P o vcas c 0 sg13_lv_nmos w=48u" in text
    assert "XM3P vdd steer c 0 sg13_lv_nmos" in text
    assert "X12 t 0 cap_cmim" in text
    assert "XLdp vdd t 0 ind_q l=3n q=10" in text
    assert "XLisp d c 0 ind_q l=0.4n" in text
    assert "XM1P d g s b sg13_lv_nmos" in text


def test_inductors_as_drawn(core):
    assert core.inductors() == {"l_s": pytest.approx(1.6e-9), "q_s": 10,
                                "l_is": pytest.approx(0.4e-9), "q_is": 10}


def test_missing_tank_inductor(core):
    core.top = [line for line in core.top if not line.startswith("XLdp")]
    with pytest.raises(spice.SimulationError, match="no ind_q from vdd to outp"):
        core.output_devices()


def test_model_card_lists_every_parameter():
    parameters = {name: 1.0 for name in model.MODEL_PARAMETERS}
    card = model.model_card(parameters)
    assert ".subckt lna inp inn outp outn gsel iref vdd vss" in card
    assert len(re.findall(r"^\+ ", card, re.MULTILINE)) == len(model.MODEL_PARAMETERS)


def test_model_card_names_a_missing_parameter():
    parameters = {name: 1.0 for name in model.MODEL_PARAMETERS if name != "gm3"}
    with pytest.raises(MeasureError, match="not fitted: gm3"):
        model.model_card(parameters)


def test_every_card_parameter_is_in_the_verilog_a():
    text = Path(model.VERILOG_A).read_text()
    declared = set(re.findall(r"parameter real (\w+)", text))
    assert set(model.MODEL_PARAMETERS) == declared


def test_comparison_table_signs():
    text = model.comparison({"high": 26.0, "low": 13.5}, {"high": 26.5, "low": 14.4}, "typ")
    rows = {line[:12].strip(): line.split()[-2] for line in text.splitlines()[2:]}
    assert rows == {"high range": "-0.500", "low range": "-0.900", "step": "+0.400"}


def test_compile_failure_is_an_error(tmp_path, monkeypatch):
    broken = tmp_path / "broken.va"
    broken.write_text("module broken(a); electrical a; analog begin V(a) <+ ; end endmodule\n")
    monkeypatch.setattr(model, "VERILOG_A", broken)
    with pytest.raises(spice.SimulationError, match="openvaf failed"):
        model.compile_model(tmp_path)


def test_command_outside_signoff_exits_non_zero(monkeypatch, capsys):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    assert model.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Stability deck
# ----------------------------------------------------------------------------
def write_stability(folder, mode, least_re, tone_db, ac_gain=20.0):
    frequency = np.geomspace(1e9, 100e9, 101)
    real = np.full(frequency.size, 40.0)
    real[70] = least_re
    rows = [f"{f:.9e} {r:.9e} {-10.0:.9e}" for f, r in zip(frequency, real)]
    (folder / f"zcm_{mode}.txt").write_text("\n".join(rows) + "\n")
    (folder / f"ac_{mode}.txt").write_text(f"2.45e9 {ac_gain:.9e} 0\n")
    time = np.arange(0, 20e-9, 5e-12)
    emf = 4.472e-3 * np.sin(2 * np.pi * 2.45e9 * time)
    output = ac_gain * 10 ** (tone_db / 20) * 4.472e-3 * np.sin(2 * np.pi * 2.45e9 * time + 0.3)
    rows = [f"{a:.12e} {b:.9e} {a:.12e} {c:.9e}" for a, b, c in zip(time, output, emf)]
    (folder / f"tone_{mode}.txt").write_text("\n".join(rows) + "\n")


@pytest.mark.parametrize("high, low", [((-12.0, 0.5), (25.0, -0.1)), ((25.0, -0.1), (-12.0, 0.5))])
def test_stability_figures_take_the_worst_range(tmp_path, high, low):
    write_stability(tmp_path, "high", *high)
    write_stability(tmp_path, "low", *low)
    least, gap = model.read_stability(tmp_path)
    assert least == pytest.approx(-12.0, abs=0.5)
    assert gap == pytest.approx(0.5, abs=0.01)


def test_tone_error_of_a_known_gain():
    time = np.arange(0, 20e-9, 5e-12)
    emf = 1e-3 * np.sin(2 * np.pi * 2.45e9 * time)
    output = 2 * 10.0 * 1e-3 * np.sin(2 * np.pi * 2.45e9 * time)
    assert model.tone_error(time, output, emf, 10.0) == pytest.approx(20 * np.log10(2), abs=1e-3)


def test_stability_with_a_range_missing(tmp_path):
    write_stability(tmp_path, "high", 3.0, 0.01)
    with pytest.raises(MeasureError, match="zcm_low.txt: missing"):
        model.read_stability(tmp_path)
