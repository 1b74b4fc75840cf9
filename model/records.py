import numpy as np
from scipy import signal

from .transconductor import double_diffusor_current, nominal_gm

ENVELOPE_TIME = 0.31e-3  # Cenv/Gl: 8 pF over the leak's 25 to 26 nS
SERVO_CORNER = 300.0


class ConvergenceError(Exception):
    pass


# STIMULI

def tone(frequency, amplitude, duration, rate, phase=0.0):
    time = np.arange(int(round(duration * rate))) / rate
    return amplitude * np.sin(2 * np.pi * frequency * time + phase)


def tone_bursts(frequency, amplitude, duration, rate, period, length):
    """Tone gated on for length seconds at the start of every period."""
    record = tone(frequency, amplitude, duration, rate)
    time = np.arange(len(record)) / rate
    return record * (np.mod(time, period) < length)


def seeded_noise(rms, duration, rate, seed):
    return rms * np.random.default_rng(seed).standard_normal(int(round(duration * rate)))


# CHANNEL

def node_capacitances(parameters):
    """C1, Ca and Cb with the gate and output capacitance of the cells on each node."""
    p = parameters
    lp = p.c1 + 4 * p.input_capacitance + 2 * p.output_capacitance
    bp = p.ca + 5 * p.input_capacitance + 4 * p.output_capacitance
    b = p.cb + 2 * p.input_capacitance + 2 * p.output_capacitance
    return lp, bp, b


def excess(parameters):
    """D(v) = IDM(v)/Gm - v of one gm_dd, the part of equation (4) beyond its linear term."""
    p = parameters
    gm = nominal_gm(p.ib, p.kappa, p.vt, p.m)

    def function(v):
        return double_diffusor_current(v, p.ib, p.kappa, p.vt, p.m) / gm - v
    return function


def discrete(numerator, denominator, rate, centre):
    """Bilinear transform prewarped at the centre frequency."""
    warped = np.pi * centre / np.tan(np.pi * centre / rate)
    return signal.bilinear(numerator, denominator, fs=warped)


class Channel:
    """lp1, bp2, the servo's high-pass, Gr with a full-wave rectifier and the envelope leak, every
    transconductor following equation (4). Each Gm is written as its linear part plus the excess
    D(v), and the record is solved by relaxation: the linear filters are run over the whole record
    with the excess of the previous pass, until no node moves by more than the tolerance."""

    def __init__(self, parameters, rate, tolerance=1e-7, passes=60):
        self.parameters = parameters
        self.rate = rate
        self.tolerance = tolerance
        self.passes = passes
        self.excess = excess(parameters)

        # every Gm is 2 gm_dd with the mirror pole, y = g wp/(s + wp); each node has its cells' output conductance
        g = 2 * parameters.gm * 2 * np.pi * parameters.mirror_pole
        pole = [1.0, 2 * np.pi * parameters.mirror_pole]
        c1, ca, cb = node_capacitances(parameters)
        node_lp = [c1, 2 * parameters.output_conductance]
        node_bp = [ca, 4 * parameters.output_conductance]
        node_b = [cb, 2 * parameters.output_conductance]
        centre = 2 * parameters.gm / (2 * np.pi * np.sqrt(ca * cb))
        mul, add = np.polymul, np.polyadd

        self.low_pass = discrete([g], add(mul(node_lp, pole), [g]), rate, centre)
        denominator = add(add(mul(mul(node_bp, node_b), mul(pole, pole)), g * mul(node_b, pole)), [g * g])
        self.bp_from_lp = discrete(g * mul(node_b, pole), denominator, rate, centre)
        self.bp_from_b_excess = discrete([-g * g], denominator, rate, centre)
        self.b_from_lp = discrete([g * g], denominator, rate, centre)
        self.b_from_b_excess = discrete(g * add(mul(node_bp, pole), [g]), denominator, rate, centre)
        self.servo = signal.butter(1, SERVO_CORNER, "highpass", fs=rate)
        self.envelope_filter = discrete([1], [ENVELOPE_TIME, 1], rate, centre)

    def _relax(self, update, start):
        state = start
        for _ in range(self.passes):
            new = update(state)
            change = max(np.max(np.abs(a - b)) for a, b in zip(new, state))
            state = new
            if change < self.tolerance:
                return state
        raise ConvergenceError(f"no convergence in {self.passes} passes (last change {change:.3g} V)")

    def run(self, record):
        record = np.asarray(record, dtype=float)
        d = self.excess

        def low_pass(state):
            (lp,) = state
            return (signal.lfilter(*self.low_pass, record + d(record - lp)),)

        (lp,) = self._relax(low_pass, (signal.lfilter(*self.low_pass, record),))

        # Gq has inp at vcm and inn at bp, so its excess enters bp's equation as -D(bp), the same
        # path as G1's; G2's excess D(bp) enters b's equation
        def band_pass(state):
            bp, b = state
            feedback = d(bp)
            drive = lp + d(lp - b) - feedback
            return (signal.lfilter(*self.bp_from_lp, drive) + signal.lfilter(*self.bp_from_b_excess, feedback),
                    signal.lfilter(*self.b_from_lp, drive) + signal.lfilter(*self.b_from_b_excess, feedback))

        linear = (signal.lfilter(*self.bp_from_lp, lp), signal.lfilter(*self.b_from_lp, lp))
        bp, b = self._relax(band_pass, linear)

        # rectifier with Gr/Gl = 1, so envc - vcm = (2/pi)|bp| for a small sine
        centred = signal.lfilter(*self.servo, bp)
        rectified = np.abs(centred + d(centred))
        envelope = signal.lfilter(*self.envelope_filter, rectified)
        return {"lp": lp, "bp": bp, "b": b, "rectified": rectified, "envelope": envelope}
