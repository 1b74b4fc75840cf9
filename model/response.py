import numpy as np
from scipy.optimize import minimize_scalar


def first_order(frequency, gm, capacitance):
    """Follower-integrator: H = Gm / (Gm + sC)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return gm / (gm + s * capacitance)


def band_pass(frequency, g1, g2, gq, ca, cb):
    """Two-integrator loop from lp to bp: H = G1 Cb s / (Ca Cb s^2 + Gq Cb s + G1 G2)."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return g1 * cb * s / (ca * cb * s ** 2 + gq * cb * s + g1 * g2)


def band_pass_centre(g1, g2, ca, cb):
    return np.sqrt(g1 * g2 / (ca * cb)) / (2 * np.pi)


def band_pass_q(g1, g2, gq, ca, cb):
    return np.sqrt(g1 * g2 * ca / cb) / gq


def peak(response, guess):
    """Frequency and gain of the largest |response| within a decade either side of guess."""
    result = minimize_scalar(lambda u: -abs(response(np.exp(u))),
                             bounds=(np.log(guess / 10), np.log(guess * 10)), method="bounded",
                             options={"xatol": 1e-9})
    frequency = float(np.exp(result.x))
    if not result.success or abs(np.log(frequency / guess)) > np.log(10) * 0.999:
        raise ValueError(f"no peak of the response within a decade of {guess:g} Hz")
    return frequency, float(abs(response(frequency)))


def ideal_channel(frequency, parameters):
    """Product of lp1 and bp2 from their equations, each Gm being two gm_dd in parallel."""
    gm = 2 * parameters.gm
    return (first_order(frequency, gm, parameters.c1)
            * band_pass(frequency, gm, gm, gm, parameters.ca, parameters.cb))


# LOADED CHANNEL

def loaded_channel(frequency, parameters, source_resistance=300.0, source_capacitance=10e-12):
    """In-to-bp response of the channel from node equations, with what the ideal equations leave out:
    the mirror pole in every Gm, each cell's output conductance and capacitance, and the gate
    capacitance of every input on the node that drives it (the rectifier's Gr included)."""
    nodes = {"in": 0, "lp": 1, "bp": 2, "b": 3}
    p = parameters
    frequencies = np.atleast_1d(np.asarray(frequency, dtype=float))
    result = np.empty(len(frequencies), dtype=complex)
    for index, f in enumerate(frequencies):
        s = 2j * np.pi * f
        gm = p.gm / (1 + s / (2 * np.pi * p.mirror_pole))
        admittance = np.zeros((4, 4), dtype=complex)
        current = np.zeros(4, dtype=complex)

        def stamp(row, column, value):
            if row in nodes and column in nodes:
                admittance[nodes[row], nodes[column]] += value

        def cell(plus, minus, out):
            stamp(out, out, p.output_conductance + s * p.output_capacitance)
            stamp(out, plus, -gm)
            stamp(out, minus, gm)
            for own, other in ((plus, minus), (minus, plus)):
                stamp(own, own, s * p.input_capacitance)
                stamp(own, other, -s * p.input_coupling)

        # microphone, source at 1 V
        stamp("in", "in", 1 / source_resistance + s * source_capacitance)
        current[nodes["in"]] = 1 / source_resistance

        # lp1, bp2 and the rectifier's input; vcm is AC ground
        for _ in range(2):
            cell("in", "lp", "lp")
            cell("lp", "b", "bp")
            cell("vcm", "bp", "bp")
            cell("bp", "vcm", "b")
        cell("bp", "vcm", "gr_out")
        stamp("lp", "lp", s * p.c1)
        stamp("bp", "bp", s * p.ca)
        stamp("b", "b", s * p.cb)

        result[index] = np.linalg.solve(admittance, current)[nodes["bp"]]
    return result if np.ndim(frequency) else result[0]


def channel_peak(parameters, loaded=True):
    guess = band_pass_centre(2 * parameters.gm, 2 * parameters.gm, parameters.ca, parameters.cb)
    response = loaded_channel if loaded else ideal_channel
    return peak(lambda f: response(f, parameters), guess)
