import numpy as np
from scipy.integrate import quad

from .transconductor import CHARGE


def pair_noise(ib):
    """Shot noise of a differential pair, with or without diffusors: 2qIb (A^2/Hz, one-sided)."""
    return 2 * CHARGE * ib


def mirror_noise(ib, share=1.0):
    """Shot noise that the current mirrors add at the output, as a share of 2qIb (about one for two
    mirrored halves of Ib/2, each through a diode and a copy)."""
    return share * 2 * CHARGE * ib


def first_order_output_noise(current_noise, gm, capacitance):
    """Output noise power of a follower-integrator: current_noise/Gm^2 over the noise bandwidth Gm/4C."""
    return current_noise / gm ** 2 * gm / (4 * capacitance)


def band_noise(density, low, high):
    """Integral of a one-sided density (V^2/Hz) over [low, high] Hz on a log scale."""
    value, _ = quad(lambda u: density(np.exp(u)) * np.exp(u), np.log(low), np.log(high), limit=200)
    return value


def dynamic_range_db(linear_range, noise_power):
    """Sine of peak-to-peak amplitude equal to the linear range (power range^2/8) over the noise."""
    return 10 * np.log10(linear_range ** 2 / 8 / noise_power)
