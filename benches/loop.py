"""Figures of rect_loop: the phase margin of the rectifier's amplifier loop in each state, from the loop gain that
the deck writes for it, with the checks that each state is the one that it names."""

import math

import numpy as np

from waveform import MeasureError, figure, logged_figures, read_wrdata

# Gr's input in each state, as a fraction of the FS peak
STATES = {"silent": 0.0, "sourcing": 1.0, "sinking": -1.0, "sourcing_sixteenth": 1 / 16,
          "sinking_sixteenth": -1 / 16, "sourcing_256th": 1 / 256, "sinking_256th": -1 / 256}
FS_CURRENT = 4e-9     # Gr's output current at the FS peak
CURRENT_SLACK = 50e-12  # besides half the state's own current, for the standing current and Gr's offset
X_HELD = 30e-3        # how far x may stand from vcm and still count as held
FS_PEAK = 40e-3       # FS peak at Gr's input, as bp - vs
DRIVE_SLACK = 0.5e-3  # how far bp - vs may stand from the state's drive: the servo's residual is under 0.35 mV


def phase_margin(frequency, loop):
    """Least phase margin over every falling unity-gain crossing of a complex loop gain T (negative feedback,
    T large and positive at DC), interpolated in log frequency and log magnitude; with its frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or np.any(np.diff(frequency) <= 0) or np.any(frequency <= 0):
        raise MeasureError("the sweep has fewer than two points or its frequencies do not rise")
    if not np.all(np.isfinite(loop)) or np.any(loop == 0):
        raise MeasureError("the loop gain holds a zero or a value that is not finite")
    magnitude = np.log(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    log_f = np.log(frequency)
    worst = None
    for k in np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]:
        share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
        angle = phase[k] + share * (phase[k + 1] - phase[k])
        margin = 180 + angle - 360 * math.floor((180 + angle) / 360 + 0.5)
        crossing = math.exp(log_f[k] + share * (log_f[k + 1] - log_f[k]))
        if worst is None or margin < worst[0]:
            worst = (margin, crossing)
    if worst is None:
        raise MeasureError("the loop gain never falls through unity")
    return worst


def rect_loop(folder):
    figures = logged_figures(folder / "run.log")
    values = {}
    worst = None
    x_error = 0.0
    for state, fraction in STATES.items():
        x_offset = figure(figures, f"x_offset_{state}_mv")
        if abs(x_offset) > X_HELD * 1e3:
            raise MeasureError(f"x stands {x_offset:.4g} mV from vcm in the {state} state, so the loop is not "
                               "holding it")
        x_error = max(x_error, abs(x_offset))
        drive = figure(figures, f"drive_{state}_mv") * 1e-3
        if abs(drive - fraction * FS_PEAK) > DRIVE_SLACK:
            raise MeasureError(f"bp - vs is {drive * 1e3:.4g} mV in the {state} state, not "
                               f"{fraction * FS_PEAK * 1e3:.4g} mV: .op did not find the state")
        # current into x from Gr: what MP takes away less what MN brings
        current = abs(figure(figures, f"steering_mp_{state}_a")) - abs(figure(figures, f"steering_mn_{state}_a"))
        if abs(current - fraction * FS_CURRENT) > 0.5 * abs(fraction) * FS_CURRENT + CURRENT_SLACK:
            raise MeasureError(f"Gr gives {current:.4g} A in the {state} state, not {fraction * FS_CURRENT:.4g} A")
        frequency, columns = read_wrdata(folder / f"loop_{state}", ["loop_re", "loop_im"], scale="frequency")
        try:
            margin, crossing = phase_margin(frequency, columns["loop_re"] + 1j * columns["loop_im"])
        except MeasureError as error:
            raise MeasureError(f"{state}: {error}") from None
        values[f"phase_margin_{state}_deg"] = margin
        values[f"crossing_{state}_hz"] = crossing
        values[f"loop_gain_{state}_10hz"] = float(math.hypot(columns["loop_re"][0], columns["loop_im"][0]))
        if worst is None or margin < worst:
            worst = margin
    values["phase_margin_deg"] = worst
    values["x_error_mv"] = x_error
    return values
