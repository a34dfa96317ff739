# ============================================================================
# test_spice.py  command-bench helpers
# ============================================================================
import pytest

from lagstep_lna.spice import SimulationError, Surroundings, top_cell

NETLIST = """** sch_path: lna.sch
.subckt lna inp inn vdd vss
xcore inp inn vdd vss lna_core
XLdp vdd inp vss ind_q l=3n q=10
.ends

.subckt lna_core inp inn vdd vss
XM1P inp inn vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""


def test_top_cell_keeps_only_the_top():
    text = top_cell(NETLIST)
    assert text.startswith(".subckt lna inp")
    assert "xcore" in text and "XLdp" in text
    assert "lna_core inp inn vdd vss\n" not in text.replace("xcore inp inn vdd vss lna_core", "")
    assert "XM1P" not in text


def test_top_cell_missing():
    with pytest.raises(SimulationError, match="no subcircuit lna"):
        top_cell(NETLIST.replace(".subckt lna inp", ".subckt other inp"))


def test_surroundings_outside_signoff():
    with pytest.raises(SimulationError, match="SIGNOFF_HEADER"):
        Surroundings({})


def test_surroundings_missing_file(tmp_path):
    environ = {"SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"),
               "SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27"}
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(SimulationError, match="header.spice: missing"):
        Surroundings(environ)
