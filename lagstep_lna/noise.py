# ============================================================================
# noise.py  noise figure from input-referred noise
# ============================================================================
import re
from pathlib import Path

import numpy as np

from .tables import MeasureError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_factor(inoise_half_emf, source_ohm=100.0):
    """Noise factor from noise referred to half the differential EMF.

    The bench's source resistors are noiseless, so their 290 K noise is
    added here. The differential EMF is twice the referred source.
    """
    vn_emf = 2.0 * np.asarray(inoise_half_emf)
    return 1.0 + vn_emf**2 / (4.0 * BOLTZMANN * T0 * source_ohm)


def noise_figure_db(inoise_half_emf, source_ohm=100.0):
    return 10.0 * np.log10(noise_factor(inoise_half_emf, source_ohm))


# ----------------------------------------------------------------------------
# Contributions of each device
# ----------------------------------------------------------------------------
# Each noise source of the listing is matched by the first pattern that
# fits, so the core's own devices come before the blocks around them.
NOISE_GROUPS = (
    ("m1", r"\.xcore\.xm1[pn]\."),
    ("m2", r"\.xcore\.xm2[pn]\."),
    ("m3", r"\.xcore\.xm3[pn]\."),
    ("m4", r"\.xcore\.xm4[pn]\."),
    ("gate_feed", r"\.xcore\..*\.nr1$"),
    ("lg", r"\.xlg[pn]\."),
    ("ls", r"\.xdut\.xls[pn]\."),
    ("lis", r"\.xdut\.xlis[pn]\."),
    ("ld", r"\.xdut\.xld[pn]\."),
    ("bondwire", r"^rbw[pn]$"),
    ("pad", r"\.xpad[pn]\."),
    ("mixer", r"\.xmix\."),
    ("bias", r"\.xdut\.xbias\."),
    ("other", r""),
)

SHARE_TOLERANCE = 1e-3


def read_contributions(path):
    """Output noise of each source and the total, from print all.

    ngspice lists each device's total and its parts (thermal, flicker and
    the like, some with spaces in their names) in V/sqrt(Hz), which add in
    squares to onoise_spectrum.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.rpartition(" = ")
        if not equals:
            raise MeasureError(f"{path}:{number}: not a name = value line")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite")
        values[name.strip()] = value
    total = values.get("onoise_spectrum")
    if total is None or total <= 0:
        raise MeasureError(f"{path}: no onoise_spectrum")
    sources = {name[len("onoise_"):]: value for name, value in values.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    if not sources:
        raise MeasureError(f"{path}: no device contributions")
    return sources, total


def device_totals(sources):
    """Each device's own total, its parts left out."""
    names = set(sources)
    parents = {name for name in names if any(other.startswith(name + "_") for other in names)}
    devices = {}
    for name in names:
        part_of = [parent for parent in parents if name != parent and name.startswith(parent + "_")
                   and "." not in name[len(parent) + 1:]]
        if name in parents or not part_of:
            devices[name] = sources[name]
    return devices


def noise_shares(sources, total):
    """Per cent of the circuit's output noise power from each group.

    The bench's source resistors are noiseless, so the total is the noise
    the circuit adds, and the shares split F - 1.
    """
    devices = device_totals(sources)
    power = sum(value**2 for value in devices.values())
    if abs(power / total**2 - 1) > SHARE_TOLERANCE:
        raise MeasureError(f"device noise adds to {np.sqrt(power):.4g} V/rtHz, "
                           f"onoise_spectrum is {total:.4g}")
    shares = {group: 0.0 for group, _ in NOISE_GROUPS}
    for name, value in devices.items():
        group = next(group for group, pattern in NOISE_GROUPS if re.search(pattern, name))
        shares[group] += 100.0 * value**2 / total**2
    return shares
