import math
import sys
from pathlib import Path

import numpy as np

from waveform import MeasureError, figure, logged_figures, read_wrdata, thermal_voltage

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.transconductor import double_diffusor_gm, nominal_gm  # noqa: E402


# SPECTRA

def harmonics(time, value, frequency, start, periods, count=9, points=256):
    """Amplitudes of the first harmonics over whole periods, on a uniform grid."""
    stop = start + periods / frequency
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError("the spectrum window lies outside the run")
    grid = start + np.arange(periods * points) / (points * frequency)
    samples = np.interp(grid, time, value)
    spectrum = np.fft.rfft(samples) / len(samples) * 2
    return np.abs(spectrum[[periods * k for k in range(1, count + 1)]])


def thd(amplitudes):
    return float(np.sqrt(np.sum(np.asarray(amplitudes[1:]) ** 2)) / amplitudes[0])


def level_at(inputs, distortions, target=0.01):
    """Input amplitude at which distortion first reaches the target, interpolated in log-log."""
    order = np.argsort(inputs)
    inputs, distortions = np.asarray(inputs)[order], np.asarray(distortions)[order]
    if len(inputs) < 2:
        raise MeasureError("fewer than two amplitudes")
    if distortions[0] >= target:
        raise MeasureError(f"distortion is {distortions[0]:.3g} already at the smallest amplitude")
    for k in range(1, len(inputs)):
        if distortions[k] >= target:
            low, high = np.log(distortions[k - 1]), np.log(distortions[k])
            share = (np.log(target) - low) / (high - low)
            return float(np.exp(np.log(inputs[k - 1]) + share * (np.log(inputs[k]) - np.log(inputs[k - 1])))), True
    return float(inputs[-1]), False


def tone_run(time, columns, frequency, periods=4):
    """Input amplitude and THD of bp over the last whole periods of one tone run, and where that window starts."""
    start = time[-1] - periods / frequency
    return (harmonics(time, columns["source"], frequency, start, periods)[0],
            thd(harmonics(time, columns["bp"], frequency, start, periods)), start)


def dynamic_range(folder):
    figures = logged_figures(folder / "run.log")
    noise = figure(figures, "noise_in_uv") * 1e-6
    inputs, distortions = [], []
    files = sorted(folder.glob("thd_*"))
    if not files:
        raise MeasureError("the deck wrote no THD runs")
    frequency = figure(figures, "tone_hz")
    for path in files:
        amplitude, distortion, _ = tone_run(*read_wrdata(path, ["source", "bp"]), frequency)
        inputs.append(amplitude)
        distortions.append(distortion)
    level, reached = level_at(inputs, distortions)
    result = {"thd1_mv": level * 1e3, "dr_db": 20 * math.log10(level / math.sqrt(2) / noise)}
    if not reached:
        print(f"note: THD stays under 1% up to {level * 1e3:.1f} mV peak, so thd1_mv and dr_db are lower bounds")
    return result


# EFFECTIVE m OF gm_dd

def diffusor_gm_shape(vdm, kappa, m, vt):
    """Equation (4)'s gm over its zero-input value, from model/transconductor.py."""
    return double_diffusor_gm(vdm, 1.0, kappa, vt, m) / nominal_gm(1.0, kappa, vt, m)


def fit_effective_m(vdm, gm, vt, fit_error=0.02):
    """m and kappa of equation (4) that best fit a measured gm curve, with the input offset free."""
    from scipy.optimize import least_squares
    if len(vdm) < 20 or not np.all(np.isfinite(gm)) or np.any(gm <= 0):
        raise MeasureError("the gm curve has too few points, or a gm that is not positive")
    centre = gm[np.argmin(np.abs(vdm))]

    def residual(params):
        kappa, m, offset, scale = params
        return gm / centre - scale * diffusor_gm_shape(vdm - offset, kappa, m, vt)

    fit = least_squares(residual, [0.7, 0.5, 0.0, 1.0], bounds=([0.2, 0.02, -0.02, 0.5], [1.5, 20.0, 0.02, 2.0]))
    rms = float(np.sqrt(np.mean(fit.fun ** 2)))
    if not fit.success or rms > fit_error:
        raise MeasureError(f"equation (4) does not fit the gm curve (rms error {rms:.3g})")
    kappa, m, offset, _ = fit.x
    return {"effective_m": m, "fit_kappa": kappa, "fit_offset_mv": offset * 1e3, "fit_rms_error": rms}


def gm_linear(folder):
    time, columns = read_wrdata(folder / "gm_linear.txt", ["sweep_gm"], scale="sweep_input")
    return fit_effective_m(time, columns["sweep_gm"], thermal_voltage())
