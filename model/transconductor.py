import numpy as np
from scipy.optimize import brentq

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


# TRANSFER CURVES

def simple_pair_current(vdm, ib, kappa, vt):
    """Equation (2): IDM = Ib tanh(kappa VDM / 2Vt)."""
    return ib * np.tanh(kappa * np.asarray(vdm, dtype=float) / (2 * vt))


def double_diffusor_current(vdm, ib, kappa, vt, m=0.5):
    """Equation (4): IDM = Ib tanh(x - atanh(tanh(x) / (4m + 1))), x = kappa VDM / 2Vt."""
    x = kappa * np.asarray(vdm, dtype=float) / (2 * vt)
    return ib * np.tanh(x - np.arctanh(np.tanh(x) / (4 * m + 1)))


def simple_pair_gm(vdm, ib, kappa, vt):
    x = kappa * np.asarray(vdm, dtype=float) / (2 * vt)
    return ib * kappa / (2 * vt) / np.cosh(x) ** 2


def double_diffusor_gm(vdm, ib, kappa, vt, m=0.5):
    x = kappa * np.asarray(vdm, dtype=float) / (2 * vt)
    a = 1 / (4 * m + 1)
    t = np.tanh(x)
    u = x - np.arctanh(a * t)
    du_dx = 1 - a * (1 - t * t) / (1 - (a * t) ** 2)
    return ib * kappa / (2 * vt) * du_dx / np.cosh(u) ** 2


def nominal_gm(ib, kappa, vt, m=None):
    """Gm at zero input: kappa Ib/2Vt for the simple pair (m None), times 4m/(4m+1) with double diffusors."""
    gm = ib * kappa / (2 * vt)
    if m is None:
        return gm
    return gm * 4 * m / (4 * m + 1)


def kappa_from_gm(gm, ib, vt, m=0.5):
    """Inverse of nominal_gm; at m = 0.5 this is kappa = 3 Vt Gm / Ib."""
    return gm / nominal_gm(ib, 1.0, vt, m)


# LINEAR RANGE

def linear_range(ib, kappa, vt, m=None, distortion=0.01):
    """Width of the continuous span of VDM around zero over which the normalised transconductance
    G/Go stays within the distortion of unity (the paper's definition of section 2)."""
    if m is None:
        def deviation(v):
            return abs(simple_pair_gm(v, ib, kappa, vt) / nominal_gm(ib, kappa, vt) - 1) - distortion
    else:
        def deviation(v):
            return abs(double_diffusor_gm(v, ib, kappa, vt, m) / nominal_gm(ib, kappa, vt, m) - 1) - distortion

    # scan outwards, since the double-diffusor curve rises before it falls
    step = 0.01 * vt / kappa
    edges = []
    for sign in (1, -1):
        v = 0.0
        while deviation(sign * (v + step)) <= 0:
            v += step
            if v > 100 * vt / kappa:
                raise ValueError("no edge of the linear range within 100 Vt/kappa")
        edges.append(brentq(lambda w: deviation(sign * w), v, v + step, xtol=1e-12))
    return edges[0] + edges[1]
