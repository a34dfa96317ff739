# ============================================================================
# netlist.py  devices and wiring capacitors of the core netlist
# ============================================================================
import re
from dataclasses import dataclass

from .spice import SimulationError
from .tables import MeasureError, spice_number

def number(text):
    """A SPICE number such as 2.5f, 1.6n or 1e-15."""
    try:
        return spice_number(text)
    except MeasureError as error:
        raise SimulationError(str(error)) from None


@dataclass
class Instance:
    name: str
    nodes: list
    model: str
    parameters: dict
    line: str


def subcircuit(text, name):
    """Body lines of subcircuit NAME, continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends\b", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    ports = match.group(1).split()
    lines = []
    for line in match.group(2).splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return ports, lines


def net(node):
    """Net of a node; Magic's resistance extraction names a net's pieces NET__*."""
    return node.lower().split("__", 1)[0]


def instances(lines):
    """Subcircuit instances (X) and plain capacitors (C) of a body, on their nets.

    The wiring resistance between the pieces of a net is left out, so a
    block run sees each device on its whole net.
    """
    found = []
    for line in lines:
        fields = line.split()
        head = fields[0].lower()
        if head.startswith("x"):
            plain = [field for field in fields[1:] if "=" not in field]
            parameters = {}
            for field in fields[1:]:
                if "=" in field:
                    key, value = field.split("=", 1)
                    parameters[key.lower()] = value
            found.append(Instance(fields[0], [net(node) for node in plain[:-1]],
                                  plain[-1].lower(), parameters, line))
        elif head.startswith("c") and len(fields) >= 4:
            found.append(Instance(fields[0], [net(fields[1]), net(fields[2])],
                                  "capacitor", {"c": fields[3]}, line))
    return found


# ----------------------------------------------------------------------------
# Devices of the core, found by their nets
# ----------------------------------------------------------------------------
def find(devices, model, nodes):
    """Every instance of MODEL whose first terminals are NODES."""
    chosen = [device for device in devices
              if device.model == model and device.nodes[:len(nodes)] == nodes]
    if not chosen:
        raise SimulationError(f"no {model} on {' '.join(nodes)} in lna_core")
    return chosen


def renamed(device, nodes, name=None):
    """The instance line of DEVICE on other nodes."""
    parameters = " ".join(f"{key}={value}" for key, value in device.parameters.items())
    return f"{name or device.name} {' '.join(nodes)} {device.model} {parameters}"


def wiring(devices):
    """Wiring capacitors as {(net, net): farad}, both orders summed into one."""
    capacitors = {}
    for device in devices:
        if device.model == "capacitor":
            value = number(device.parameters["c"])
        elif device.model == "cparasitic":
            value = number(device.parameters.get("c", "0"))
        else:
            continue
        pair = tuple(sorted(device.nodes[:2]))
        capacitors[pair] = capacitors.get(pair, 0.0) + value
    return capacitors


def inductor(top_lines, nodes):
    """l and q of the ind_q instance of the top cell on NODES."""
    for device in instances(top_lines):
        if device.model == "ind_q" and device.nodes[:2] == nodes:
            return number(device.parameters["l"]), number(device.parameters.get("q", "10"))
    raise SimulationError(f"no ind_q on {' '.join(nodes)} in the top cell")
