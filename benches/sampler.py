import math
import re
import subprocess

import numpy as np

from envelope import RISE_FLOOR
from filter import level_at, tone_run
from waveform import MeasureError, figure, logged_figures, read_wrdata, span_extremes, window_mean


TONE_SETTLE = 1.5e-3  # s from the tone's start to the first sample that counts in its rise
HOLD_DELAY = 2e-6  # s after a window closes, when the held level is read
QUIET_SPAN = 20e-6  # s before a window, whose mean is the level that a dip is taken from
DISTURBANCE_SPAN = 100e-6  # s from a window's opening over which vdda and ncas are watched


def sample_disturbance(time, value, starts):
    """Largest dip below the level just before each window, and largest excursion either way, in V."""
    dip, peak = 0.0, 0.0
    for start in starts:
        level = window_mean(time, value, start - QUIET_SPAN, start - 1e-6)
        low, high = span_extremes(time, value, start, start + DISTURBANCE_SPAN)
        dip = max(dip, level - low)
        peak = max(peak, level - low, high - level)
    return dip, peak


CONTINUOUS_OFF = ".param continuous = 0"
SPICE_ERROR = re.compile(r"(?im)^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|interrupted due to error"
                         r"|mismatched XSPICE/co-simulator|unable to open input file")


def continuous_run(folder):
    """The run's own deck again with the sampler's switches held closed and no reset, which leaves the same
    channel with a continuous 1 pF on env and env_ref. Its waveform file is returned."""
    deck = folder / "run.sp"
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    text = deck.read_text()
    if text.count(CONTINUOUS_OFF) != 1:
        raise MeasureError(f"{deck}: no single line '{CONTINUOUS_OFF}'")
    text = text.replace(CONTINUOUS_OFF, ".param continuous = 1")
    work = folder / "continuous"
    work.mkdir(exist_ok=True)

    # The included cells and the sequencer's compiled module are linked in beside the deck, which keeps their
    # relative names: ngspice lowercases the path in a d_cosim model, so an absolute one fails in any folder
    # whose name holds a capital.
    linked = {"cells.spice"} | set(re.findall(r'sim_args=\["\./([^"/]+)"', text))
    for name in linked:
        source, link = (folder / name).resolve(), work / name
        if not source.is_file():
            raise MeasureError(f"{folder / name}: no such file")
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(source)
    (work / "run.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    if result.returncode != 0 or SPICE_ERROR.search(log):
        raise MeasureError(f"the continuous run failed, see {work / 'run.log'}")
    return work / "sampler.txt"


# BENCH

def sampler(folder, continuous=continuous_run):
    figures = logged_figures(folder / "run.log")
    first, period, window, tone_start, vdd = (figure(figures, name) for name in (
        "first_sample_s", "sample_period_s", "window_s", "tone_start_s", "vdd_v"))
    count = figure(figures, "sample_count")
    if count < 1 or count != round(count) or not period > window > 0:
        raise MeasureError(f"{count:g} samples of {window:g} s every {period:g} s")
    time, columns = read_wrdata(folder / "sampler.txt", ["held", "vdda", "ncas", "ready"])
    if not np.interp(first, time, columns["ready"]) > vdd / 2:
        raise MeasureError(f"ready is low at the first sample, {first * 1e3:g} ms")

    starts = first + period * np.arange(int(round(count)))
    silent = starts + window + HOLD_DELAY < tone_start
    tone = starts >= tone_start + TONE_SETTLE
    if not np.any(silent) or not np.any(tone):
        raise MeasureError(f"{np.sum(silent)} silent and {np.sum(tone)} settled tone samples")
    if starts[-1] + window + HOLD_DELAY > time[-1]:
        raise MeasureError(f"the run stops at {time[-1]:g} s, before the last held level is read")

    # The held level is read after the window closes, the continuous one at the instant it closes.
    held = np.interp(starts + window + HOLD_DELAY, time, columns["held"])
    time_continuous, columns_continuous = read_wrdata(continuous(folder), ["direct", "ready"])
    if starts[-1] + window > time_continuous[-1]:
        raise MeasureError(f"the continuous run stops at {time_continuous[-1]:g} s, before the last sample")
    if not np.interp(first, time_continuous, columns_continuous["ready"]) > vdd / 2:
        raise MeasureError(f"ready is low at the first sample of the continuous run, {first * 1e3:g} ms")
    direct = np.interp(starts + window, time_continuous, columns_continuous["direct"])
    sampled_rise = float(np.mean(held[tone]) - np.mean(held[silent]))
    continuous_rise = float(np.mean(direct[tone]) - np.mean(direct[silent]))
    if continuous_rise < RISE_FLOOR:
        raise MeasureError(f"no continuous rise at FS/2: {continuous_rise * 1e3:.4g} mV")

    vdda_dip, vdda_peak = sample_disturbance(time, columns["vdda"], starts)
    ncas_dip, ncas_peak = sample_disturbance(time, columns["ncas"], starts)
    return {"sampled_rise_mv": sampled_rise * 1e3, "continuous_rise_mv": continuous_rise * 1e3,
            "rise_error_pct": (sampled_rise / continuous_rise - 1) * 100,
            "held_error_mv": float(np.max(np.abs(held - direct))) * 1e3,
            "vdda_dip_mv": vdda_dip * 1e3, "ncas_dip_mv": ncas_dip * 1e3,
            "vdda_peak_mv": vdda_peak * 1e3, "ncas_peak_mv": ncas_peak * 1e3}


# ONE SAMPLE'S ENVELOPE DYNAMIC RANGE

SPECTRUM_PERIODS = 4  # periods of the tone at the end of each run, for the THD of bp and the mean rise
OP_AGREEMENT = 0.5e-3  # V: the noise's operating point against the settled silent level; a false one was 14 mV off


def sample_range(folder):
    """The rise of env - env_ref at the input that gives bp 1% THD, over the rms of env - env_ref that .noise
    gives with both 1 pF loads at the settled silent operating point: what one sample a frame resolves. The
    noise is a small-signal estimate about that operating point, and the figure says no more than that."""
    figures = logged_figures(folder / "run.log")
    noise = figure(figures, "noise_uv") * 1e-6
    silent = figure(figures, "silent_mv") * 1e-3
    operating = figure(figures, "op_silent_mv") * 1e-3
    frequency = figure(figures, "tone_hz")
    if abs(operating - silent) > OP_AGREEMENT:
        raise MeasureError(f"the noise was taken at {operating * 1e3:.4g} mV of env - env_ref, not at the settled "
                           f"silent level of {silent * 1e3:.4g} mV")
    if noise <= 0:
        raise MeasureError(f"the noise of env - env_ref is {noise * 1e6:.4g} uV rms")
    files = sorted(folder.glob("rise_*"))
    if len(files) < 2:
        raise MeasureError(f"the deck wrote {len(files)} tone runs, fewer than two")
    inputs, distortions, rises = [], [], []
    for path in files:
        time, columns = read_wrdata(path, ["source", "bp", "out"])
        amplitude, distortion, start = tone_run(time, columns, frequency, SPECTRUM_PERIODS)
        inputs.append(amplitude)
        distortions.append(distortion)
        rises.append(window_mean(time, columns["out"], start, time[-1]) - silent)
    level, reached = level_at(inputs, distortions)
    if not reached:
        raise MeasureError(f"bp stays under 1% THD up to {level * 1e3:.1f} mV peak, so the rise at 1% is not "
                           "bracketed")
    order = np.argsort(inputs)
    rise = float(np.interp(level, np.asarray(inputs)[order], np.asarray(rises)[order]))
    if rise < RISE_FLOOR:
        raise MeasureError(f"no rise at the 1% THD input: {rise * 1e3:.4g} mV")
    return {"rise_mv": rise * 1e3, "noise_uv": noise * 1e6, "dr_db": 20 * math.log10(rise / noise),
            "thd1_mv": level * 1e3, "silent_mv": silent * 1e3}
