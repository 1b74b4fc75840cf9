import numpy as np
from scipy.optimize import brentq

from .transconductor import double_diffusor_current, simple_pair_current

POINTS = 4096


def harmonics(transfer, amplitude, count=7):
    """Amplitudes of the first count harmonics of transfer(amplitude cos(theta))."""
    theta = 2 * np.pi * np.arange(POINTS) / POINTS
    spectrum = np.fft.rfft(transfer(amplitude * np.cos(theta))) * 2 / POINTS
    return np.abs(spectrum[1:count + 1])


def hd3(transfer, amplitude):
    levels = harmonics(transfer, amplitude, 3)
    return levels[2] / levels[0]


def thd(transfer, amplitude, count=9):
    levels = harmonics(transfer, amplitude, count)
    return float(np.sqrt(np.sum(levels[1:] ** 2)) / levels[0])


def simple_pair_hd3_estimate(amplitude, kappa, vt):
    """Leading terms of the series of tanh: HD3 = x^2/12 with x = kappa A/2Vt."""
    x = kappa * amplitude / (2 * vt)
    return x * x / 12


# INPUT FOR A GIVEN DISTORTION

def simple_pair_hd3_input_estimate(kappa, vt, level=0.01):
    return 2 * vt / kappa * np.sqrt(12 * level)


def input_for_distortion(measure, level=0.01, high=1.0):
    """Smallest peak input at which measure(amplitude) reaches the level, searched up to high volts."""
    grid = np.geomspace(1e-5, high, 200)
    values = np.array([measure(a) for a in grid])
    above = np.nonzero(values >= level)[0]
    if len(above) == 0 or above[0] == 0:
        raise ValueError(f"distortion does not cross {level} between 10 uV and {high} V")
    k = above[0]
    return brentq(lambda a: measure(a) - level, grid[k - 1], grid[k], xtol=1e-12)


def simple_pair_hd3_input(kappa, vt, level=0.01):
    def measure(amplitude):
        return hd3(lambda v: simple_pair_current(v, 1.0, kappa, vt), amplitude)
    return input_for_distortion(measure, level)


def double_diffusor_thd_input(kappa, vt, m=0.5, level=0.01):
    def measure(amplitude):
        return thd(lambda v: double_diffusor_current(v, 1.0, kappa, vt, m), amplitude)
    return input_for_distortion(measure, level)
