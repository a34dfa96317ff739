# ============================================================================
# noise.py  noise figure from input-referred noise
# ============================================================================
import numpy as np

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
