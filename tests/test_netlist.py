# ============================================================================
# test_netlist.py  core devices and wiring read from a netlist
# ============================================================================
import pytest

from lagstep_lna import netlist
from lagstep_lna.spice import SimulationError

CORE = """* extracted
.subckt lna_core inp inn outp outn srcp srcn drp drn casp casn vbias vcas steer steer_b vdd vss
XM1P drp gp srcp vss sg13_lv_nmos w=159.84u l=0.13u ng=36
+ rfmode=1 pre_layout=1
X69 gp inp cap_cmim l=40u w=40u
Cw30 drp srcp 1.8946e-14
Cw31 srcp drp 1e-15
XCW1 gp vss cparasitic C=5f
.ends
"""


def test_numbers_with_prefixes():
    assert netlist.number("2.5f") == pytest.approx(2.5e-15)
    assert netlist.number("1.6n") == pytest.approx(1.6e-9)
    assert netlist.number("25k") == pytest.approx(25e3)
    assert netlist.number("1e-15") == pytest.approx(1e-15)
    assert netlist.number("2meg") == pytest.approx(2e6)
    with pytest.raises(SimulationError, match="not a number"):
        netlist.number("wide")


def test_device_found_by_its_nets_with_a_continuation_line():
    _, body = netlist.subcircuit(CORE, "lna_core")
    devices = netlist.instances(body)
    (m1,) = netlist.find(devices, "sg13_lv_nmos", ["drp", "gp", "srcp"])
    assert m1.parameters["rfmode"] == "1"
    assert netlist.renamed(m1, ["d", "g", "s", "b"]).startswith("XM1P d g s b sg13_lv_nmos w=159.84u")


def test_missing_device_is_named():
    _, body = netlist.subcircuit(CORE, "lna_core")
    with pytest.raises(SimulationError, match="no cap_cmim on gp drn"):
        netlist.find(netlist.instances(body), "cap_cmim", ["gp", "drn"])


def test_wiring_sums_both_orders():
    _, body = netlist.subcircuit(CORE, "lna_core")
    wiring = netlist.wiring(netlist.instances(body))
    assert wiring[("drp", "srcp")] == pytest.approx(1.9946e-14)
    assert wiring[("gp", "vss")] == pytest.approx(5e-15)


def test_missing_subcircuit():
    with pytest.raises(SimulationError, match="no subcircuit lna_bias"):
        netlist.subcircuit(CORE, "lna_bias")
