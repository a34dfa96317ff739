# ============================================================================
# model.py  block runs, fit and check of the behavioural model
# ============================================================================
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import fit, netlist, tone
from .spice import BOARD, ROOT, TOP_NETLIST, SimulationError, Surroundings, run
from .tables import MeasureError, read_vectors

DECKS = ROOT / "benches" / "model"
SOURCE = ROOT / "benches" / "source.spice"
VERILOG_A = ROOT / "models" / "lna_model.va"
REFERENCE_CURRENT = 100e-6

# Fixed shapes of the model, not fitted
FIXED = {
    "gsel_width":   0.05,     # tanh width of the range switch (V)
    "supply_on":    0.7,      # vdd at half bias (V)
    "supply_width": 0.05,     # tanh width of the bias turn-on (V)
    "v_bound":      0.25,     # vgs at which M1's polynomial is held (V)
}

# The gsel bench gives settle_ns of 3.3 ns at typ to within 0.5 dB. With the
# gain going from a quarter to all of its final value, that is about 2.5
# time constants of one lag.
RANGE_LAG = 1.3e-9

# Nets of the positive half's output stage, and their names in the block decks
TRIO_NETS = {"outp": "o", "casp": "c", "vcas": "vcas", "steer": "steer",
             "steer_b": "steer_b", "vdd": "vdd", "vss": "0"}


@dataclass
class Prepared:
    """The model IP of one corner, ready to take the place of the transistors."""
    includes: str
    osdi: list
    parameters: dict = field(default_factory=dict)
    alongside: object = None


# ----------------------------------------------------------------------------
# Netlist under test
# ----------------------------------------------------------------------------
class Core:
    """Devices, wiring and inductors of the IP as signoff hands it over."""

    def __init__(self, surroundings):
        text = surroundings.netlist.read_text()
        _, body = netlist.subcircuit(text, "lna_core")
        self.devices = netlist.instances(body)
        self.wiring = netlist.wiring(self.devices)
        if not TOP_NETLIST.is_file():
            raise SimulationError(f"{TOP_NETLIST}: missing, run make netlist")
        _, self.top = netlist.subcircuit(TOP_NETLIST.read_text(), "lna")
        self.header = surroundings.header

    def m1_devices(self):
        m1 = netlist.find(self.devices, "sg13_lv_nmos", ["drp", "gp", "srcp"])
        cin = netlist.find(self.devices, "cap_cmim", ["gp", "inp"])
        cn = netlist.find(self.devices, "cap_cmim", ["gp", "drn"])
        feed = netlist.find(self.devices, "rppd", ["gp", "vbias"])
        return "\n".join([
            f".include {self.header}",
            subcircuit("m1", "d g s b", m1, ["d", "g", "s", "b"]),
            subcircuit("input_cap", "a b", cin, ["a", "b"]),
            subcircuit("neutral_cap", "a b", cn, ["a", "b"]),
            subcircuit("gate_feed", "a b", feed, ["a", "b", "0"]),
        ]) + "\n"

    def output_devices(self):
        trio = [device for device in self.devices
                if device.model == "sg13_lv_nmos" and "casp" in device.nodes
                and set(device.nodes) <= set(TRIO_NETS)]
        if len(trio) < 3:
            raise SimulationError("fewer than three cascode devices on casp in lna_core")
        tank_cap = netlist.find(self.devices, "cap_cmim", ["outp", "vss"])
        tank_inductor = [device for device in netlist.instances(self.top)
                         if device.model == "ind_q" and device.nodes[:2] == ["vdd", "outp"]]
        if not tank_inductor:
            raise SimulationError("no ind_q from vdd to outp in the top cell")
        trio_lines = [netlist.renamed(device, [TRIO_NETS[node] for node in device.nodes])
                      for device in trio]
        m1 = netlist.find(self.devices, "sg13_lv_nmos", ["drp", "gp", "srcp"])
        interstage = [device for device in netlist.instances(self.top)
                      if device.model == "ind_q" and device.nodes[:2] == ["drp", "casp"]]
        degeneration = [device for device in netlist.instances(self.top)
                        if device.model == "ind_q" and device.nodes[:2] == ["srcp", "vss"]]
        if not interstage or not degeneration:
            raise SimulationError("no ind_q from drp to casp or from srcp to vss in the top cell")
        tank_lines = [netlist.renamed(device, ["t", "0"]) for device in tank_cap]
        tank_lines.append(netlist.renamed(tank_inductor[0], ["vdd", "t", "0"]))
        return "\n".join([
            f".include {self.header}",
            ".subckt trio o c vcas steer steer_b vdd", *trio_lines, ".ends trio",
            ".subckt tank t vdd", *tank_lines, ".ends tank",
            subcircuit("m1", "d g s b", m1, ["d", "g", "s", "b"]),
            ".subckt interstage d c",
            netlist.renamed(interstage[0], ["d", "c", "0"]),
            ".ends interstage",
            ".subckt degeneration s",
            netlist.renamed(degeneration[0], ["s", "0", "0"]),
            ".ends degeneration",
        ]) + "\n"

    def inductors(self):
        l_s, q_s = netlist.inductor(self.top, ["srcp", "vss"])
        l_is, q_is = netlist.inductor(self.top, ["drp", "casp"])
        return {"l_s": l_s, "q_s": q_s, "l_is": l_is, "q_is": q_is}

    def tank_loss(self):
        """Series resistance of Ld at 2.45 GHz."""
        l_d, q_d = netlist.inductor(self.top, ["vdd", "outp"])
        return fit.OMEGA * l_d / q_d


def subcircuit(name, ports, devices, nodes):
    lines = [netlist.renamed(device, nodes) for device in devices]
    return "\n".join([f".subckt {name} {ports}", *lines, f".ends {name}"])


def parameter_file(values, control=()):
    lines = [f".param {name} = {value:.9g}" for name, value in values.items()]
    lines += [f".csparam {name} = {values[name]:.9g}" for name in control]
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------------
# Block runs
# ----------------------------------------------------------------------------
def deck(name):
    path = DECKS / name
    if not path.is_file():
        raise SimulationError(f"{path}: missing")
    return path.read_text()


def run_joined(surroundings, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ip.spice").write_text(surroundings.transistors() + f".include {SOURCE}\n")
    run(deck("joined.sp"), folder)
    return {mode: fit.read_operating_point(folder / f"op_{mode}.txt") for mode in fit.RANGES}


def run_m1(core, bias, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.spice").write_text(core.m1_devices())
    gate = bias["gate_p"]
    values = {"v_gate": gate, "v_drain": bias["drain_p"], "v_source": bias["source_p"],
              "v_gate_low": gate - 0.1, "v_gate_high": gate + 0.1, "v_gate_step": 0.002}
    (folder / "bias.spice").write_text(
        parameter_file(values, control=("v_gate_low", "v_gate_high", "v_gate_step")))
    run(deck("m1.sp"), folder)


def run_output(core, bias, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.spice").write_text(core.output_devices())
    values = {"v_supply": bias["supply"], "v_cascode_gate": bias["cascode_gate"],
              "v_steer": bias["steer"], "v_steer_b": bias["steer_b"],
              "v_cascode": bias["cascode_p"], "v_out": bias["out_p"],
              "v_gate": bias["gate_p"]}
    (folder / "bias.spice").write_text(parameter_file(values))
    run(deck("output.sp"), folder)


def run_decap(surroundings, folder):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "devices.spice").write_text(
        f".include {surroundings.header}\n.include {surroundings.netlist}\n")
    run(deck("decap.sp"), folder)
    frequency, (admittance,) = read_vectors(folder / "decap_y.txt", 1, complex_values=True)
    return fit.decoupling(frequency, admittance)


def compile_model(folder):
    target = Path(folder) / "lna_model.osdi"
    result = subprocess.run(["openvaf", str(VERILOG_A), "-o", str(target)],
                            capture_output=True, text=True)
    (Path(folder) / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise SimulationError(f"openvaf failed on {VERILOG_A} (see {folder}/openvaf.log)")
    return target


def model_card(parameters):
    names = [name for name in MODEL_PARAMETERS]
    missing = [name for name in names if name not in parameters]
    if missing:
        raise MeasureError(f"model parameters not fitted: {', '.join(missing)}")
    lines = [".model lna_model_card lna_model"]
    lines += [f"+ {name} = {parameters[name]:.9g}" for name in names]
    lines += [
        ".subckt lna inp inn outp outn gsel iref vdd vss",
        "N1 inp inn outp outn gsel iref vdd vss lna_model_card",
        ".ends lna",
    ]
    return "\n".join(lines) + "\n"


MODEL_PARAMETERS = (
    "c_in", "r_feed", "c_feed", "c_n", "r_gate",
    "c_gs", "c_gd", "c_gb", "c_ds", "c_db", "c_sb", "delay_m1", "g_delay",
    "gm1", "gm2", "gm3", "gds", "gmb", "i_drain", "v_bound", "l_s", "q_s", "l_is", "q_is",
    *[f"{name}_{mode}" for mode in fit.RANGES
      for name in ("g_cc", "c_cc", "g_oc", "delay", "g_co", "c_co", "g_oo", "c_oo",
                   "share", "i_limit", "knee", "cubic")],
    "l_tank", "c_tank", "r_tank", "r_series",
    "c_wire_in", "c_wire_gate", "c_wire_source", "c_wire_drain", "c_wire_cascode",
    "c_wire_out", "c_wire_in_gate", "c_wire_gate_source", "c_wire_gate_drain",
    "c_wire_drain_source", "c_wire_cascode_out", "c_wire_gate_gate",
    "c_wire_source_source", "c_wire_drain_drain", "c_wire_cascode_cascode",
    "c_wire_out_out", "c_wire_gate_drain_cross", "c_wire_gate_source_cross",
    "c_wire_drain_source_cross",
    "i_supply_high", "i_supply_low", "r_iref", "c_decap", "c_damp", "r_damp",
    "gsel_width", "range_lag", "supply_on", "supply_width",
)


# ----------------------------------------------------------------------------
# Model of one corner
# ----------------------------------------------------------------------------
def prepare(surroundings, folder, alongside=None):
    """Run the block benches, fit the model and compile it into FOLDER.

    ALONGSIDE, if given, is a call that runs beside the m1 bench, so that
    no more than two ngspice runs are ever under way. Its result is kept as
    the alongside attribute of what is returned.
    """
    folder = Path(folder)
    core = Core(surroundings)
    with ThreadPoolExecutor(max_workers=2) as executor:
        joined = executor.submit(run_joined, surroundings, folder / "joined")
        decap = executor.submit(run_decap, surroundings, folder / "decap")
        bias = joined.result()
        decoupling = decap.result()

    with ThreadPoolExecutor(max_workers=2) as executor:
        m1 = executor.submit(run_m1, core, bias["high"], folder / "m1")
        extra = executor.submit(alongside) if alongside else None
        m1.result()
        extra_result = extra.result() if extra else None
    parameters = fit.fit_m1(folder / "m1")

    with ThreadPoolExecutor(max_workers=2) as executor:
        jobs = [executor.submit(run_output, core, bias[mode], folder / f"output_{mode}")
                for mode in fit.RANGES]
        for job in jobs:
            job.result()
    for mode in fit.RANGES:
        output = fit.fit_output(folder / f"output_{mode}", mode)
        if mode == "low":
            output = {name: value for name, value in output.items()
                      if not name.endswith("_tank")}
        parameters.update(output)

    parameters["r_series"] = core.tank_loss()
    parameters["l_tank"], parameters["r_tank"] = fit.tank_with_series(
        parameters["r_tank"], parameters["l_tank"], parameters["r_series"])
    parameters.update(decoupling)
    parameters.update(core.inductors())
    parameters.update(fit.wiring_parameters(core.wiring))
    for mode in fit.RANGES:
        parameters[f"i_supply_{mode}"] = bias[mode]["idd"]
    parameters["r_iref"] = bias["high"]["iref"] / REFERENCE_CURRENT
    parameters.update(FIXED)
    parameters["range_lag"] = RANGE_LAG

    osdi = compile_model(folder)
    card = folder / "lna_model.spice"
    card.write_text(model_card(parameters))
    includes = "\n".join([f".include {surroundings.header}", f".include {card}",
                          f".include {BOARD}"]) + "\n"
    return Prepared(includes=includes, osdi=[osdi], parameters=parameters,
                    alongside=extra_result)


def gain(includes, folder, osdi=()):
    """High and low range gain at 2.45 GHz, in dB, of the gain bench."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ip.spice").write_text(includes + f".include {SOURCE}\n")
    run(deck("gain.sp"), folder, osdi=osdi)
    result = {}
    for mode in fit.RANGES:
        _, (value, _) = read_vectors(folder / f"gain_{mode}.txt", 2, complex_values=True)
        result[mode] = 20 * np.log10(abs(value[0]))
    return result


def stability(includes, folder, osdi=()):
    """Least Re of the common-mode input impedance, 1 to 100 GHz, and the
    largest gap in dB between the tone gain after power-up and the .ac gain,
    over both ranges."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ip.spice").write_text(includes + f".include {SOURCE}\n")
    run(deck("stability.sp"), folder, osdi=osdi)
    return read_stability(folder)


def read_stability(folder):
    """Figures of the stability deck's tables in FOLDER."""
    least, worst = [], []
    for mode in fit.RANGES:
        _, (impedance,) = read_vectors(folder / f"zcm_{mode}.txt", 1, complex_values=True)
        _, (ac_gain,) = read_vectors(folder / f"ac_{mode}.txt", 1, complex_values=True)
        time, (output, emf) = read_vectors(folder / f"tone_{mode}.txt", 2)
        least.append(float(np.min(impedance.real)))
        worst.append(tone_error(time, output, emf, abs(ac_gain[0])))
    return min(least), max(worst, key=abs)


def tone_error(time, output, emf, ac_gain, window=8e-9):
    """Tone gain over the last WINDOW of a run less the .ac gain, in dB."""
    start, stop = time[-1] - window, time[-1]
    level = abs(tone.phasor(time, emf, fit.F0, start, stop))
    if level <= 0:
        raise MeasureError("no tone at the source")
    gain = abs(tone.phasor(time, output, fit.F0, start, stop)) / level
    return 20 * np.log10(gain / ac_gain)


# ----------------------------------------------------------------------------
# Command bench
# ----------------------------------------------------------------------------
def main():
    try:
        surroundings = Surroundings()
        folder = surroundings.folder
        includes = surroundings.transistors()
        prepared = prepare(surroundings, folder,
                           alongside=lambda: gain(includes, folder / "gain_transistors"))
        transistors = prepared.alongside
        with ThreadPoolExecutor(max_workers=2) as executor:
            model = executor.submit(gain, prepared.includes, folder / "gain_model", prepared.osdi)
            checks = executor.submit(stability, prepared.includes, folder / "stability",
                                     prepared.osdi)
            model = model.result()
            least_re, tone_gap = checks.result()
    except (SimulationError, MeasureError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    figures = [
        ("gain_high_db", model["high"], "dB"),
        ("gain_low_db", model["low"], "dB"),
        ("step_db", model["high"] - model["low"], "dB"),
        ("gain_error_db", abs(model["high"] - transistors["high"]), "dB"),
        ("gain_transistor_db", transistors["high"], "dB"),
        ("gain_transistor_low_db", transistors["low"], "dB"),
        ("step_transistor_db", transistors["high"] - transistors["low"], "dB"),
        ("gain_error_low_db", abs(model["low"] - transistors["low"]), "dB"),
        ("step_error_db", abs((model["high"] - model["low"])
                              - (transistors["high"] - transistors["low"])), "dB"),
        ("zcm_re_min_ohm", least_re, "ohm"),
        ("tone_error_db", abs(tone_gap), "dB"),
    ]
    for name, value, unit in figures:
        print(f"{name} = {value:.4f} {unit}")
    (folder / "comparison.txt").write_text(comparison(model, transistors, surroundings.corner))
    return 0


def comparison(model, transistors, corner):
    """Model against transistors as a small text table."""
    rows = [("high range", model["high"], transistors["high"]),
            ("low range", model["low"], transistors["low"]),
            ("step", model["high"] - model["low"], transistors["high"] - transistors["low"])]
    lines = [f"Gain at 2.45 GHz, corner {corner or 'unnamed'}, lna_core as in the netlist under test",
             f"{'':<12}{'model':>10}{'transistors':>14}{'difference':>12}"]
    for name, value, reference in rows:
        lines.append(f"{name:<12}{value:>8.3f} dB{reference:>11.3f} dB{value - reference:>+9.3f} dB")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.exit(main())
