# ============================================================================
# sparams.py  mixed-mode S-parameters, gain and Rollett stability
# ============================================================================
import numpy as np
import skrf

from .tables import MeasureError, read_vectors

# Single-ended port order of the sp bench is rfp, rfn, outp, outn, the pair
# order of scikit-rf's se2gmm.
PORTS = 4
Z0_SINGLE = 50.0


def read_network(path):
    """4-port network from a wrdata table of S_1_1, S_1_2, ... S_4_4."""
    frequency, vectors = read_vectors(path, PORTS * PORTS, complex_values=True)
    s = np.stack(vectors, axis=1).reshape(len(frequency), PORTS, PORTS)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"),
                        s=s, z0=Z0_SINGLE)


def mixed_mode(network):
    """Differential and common-mode 2-ports of a single-ended 4-port."""
    mixed = network.copy()
    mixed.se2gmm(p=2)
    differential = skrf.Network(frequency=mixed.frequency, s=mixed.s[:, :2, :2],
                                z0=mixed.z0[:, :2])
    common = skrf.Network(frequency=mixed.frequency, s=mixed.s[:, 2:, 2:],
                          z0=mixed.z0[:, 2:])
    return differential, common


def rollett(network):
    """Rollett K and |delta| of a 2-port, per frequency."""
    s = network.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = network.stability
    return k, np.abs(delta)


def open_voltage_gain(network):
    """Output voltage over half the source EMF, source at the port impedance.

    The output is left open, because the load the specification names sits
    inside the network.
    """
    z = network.z
    source = network.z0[:, 0]
    return 2.0 * z[:, 1, 0] / (z[:, 0, 0] + source)


def band(frequency, low, high):
    """Mask of the frequencies from low to high inclusive, never empty."""
    mask = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not mask.any():
        raise MeasureError(f"no point between {low:g} and {high:g} Hz")
    return mask


def at(frequency, values, target):
    """Value at one frequency, which must be a sample point."""
    index = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6, atol=0.0))
    if index.size != 1:
        raise MeasureError(f"{target:g} Hz is not a sample point")
    return values[index[0]]


def db(values):
    return 20.0 * np.log10(np.abs(values))
