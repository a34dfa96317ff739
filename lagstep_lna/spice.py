# ============================================================================
# spice.py  ngspice runs inside a command bench
# ============================================================================
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP_NETLIST = ROOT / "build" / "netlist" / "lna.spice"
BOARD = ROOT / "benches" / "board.spice"

# ngspice -b exits 0 after most of these, so the log is read as well
FAILURES = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
    r"|no such vector|measure .* failed|singular matrix",
    re.IGNORECASE | re.MULTILINE,
)


class SimulationError(Exception):
    """A run that gave no trustworthy result."""


# ----------------------------------------------------------------------------
# What signoff hands a command bench
# ----------------------------------------------------------------------------
class Surroundings:
    """Kit header, block netlist, run folder and corner of one command run."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [key for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR",
                                   "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(key)]
        if missing:
            raise SimulationError(f"not run by signoff: {', '.join(missing)} unset")

        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path}: missing")

    def transistors(self):
        """Include lines for the IP on transistors in the bench surroundings."""
        top = write_top(self.folder)
        return "\n".join([
            f".include {self.header}",
            f".include {self.netlist}",
            f".include {top}",
            f".include {BOARD}",
        ]) + "\n"


def top_cell(text, name="lna"):
    """The subcircuit NAME of a netlist, without the cells it instantiates."""
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text,
                      re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise SimulationError(f"no subcircuit {name} in the netlist")
    return match.group(0) + "\n"


def write_top(folder):
    if not TOP_NETLIST.is_file():
        raise SimulationError(f"{TOP_NETLIST}: missing, run make netlist")
    path = Path(folder) / "lna_top.spice"
    path.write_text(top_cell(TOP_NETLIST.read_text()))
    return path


# ----------------------------------------------------------------------------
# One ngspice run
# ----------------------------------------------------------------------------
def write_spiceinit(folder, osdi=()):
    """The kit's .spiceinit with one thread and any further compiled models."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not kit.is_file():
        raise SimulationError(f"{kit}: missing, PDK_ROOT must name the kit's folder")
    lines = [kit.read_text(), "set num_threads=1"]
    lines += [f"osdi '{Path(path).resolve()}'" for path in osdi]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, osdi=()):
    """Run DECK (text) as FOLDER/name.sp in batch mode and return its log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    title = deck.splitlines()[0] if deck else ""
    name = re.sub(r"\W+", "_", title.split(":")[0].strip()).strip("_") or "run"
    path = folder / f"{name}.sp"
    path.write_text(deck)
    write_spiceinit(folder, osdi)

    # The kit's .spiceinit names its compiled models through PDK
    environ = dict(os.environ, PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environ,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{path}: ngspice exit {result.returncode}")
    failure = FAILURES.search(log)
    if failure:
        raise SimulationError(f"{path}: {failure.group(0).strip()} (see {name}.log)")
    return log
