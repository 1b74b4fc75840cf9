"""Figures of the channel benches, computed from the waveforms that their decks write."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model.transconductor import double_diffusor_gm, nominal_gm  # noqa: E402
import seq_supply  # noqa: E402


class MeasureError(Exception):
    pass


# WAVEFORM FILES

def read_wrdata(path, names, scale="time"):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = lines[0].split()
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:] if line.strip()]
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not rows or any(len(row) != len(header) for row in rows):
        raise MeasureError(f"{path}: rows do not match the header {header}")
    table = np.array(rows)
    columns = {name.lower(): table[:, index] for index, name in enumerate(header)}
    missing = [name for name in [scale, *names] if name.lower() not in columns]
    if missing:
        raise MeasureError(f"{path}: no column {', '.join(missing)}")
    time = columns[scale]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: {scale} runs backwards")
    # ngspice writes a breakpoint twice; the later row stands
    keep = np.append(np.diff(time) > 0, True)
    return time[keep], {name: columns[name.lower()][keep] for name in names}


# WINDOWS

def window_mean(time, value, start, stop):
    """Mean of a piecewise-linear waveform over [start, stop]."""
    if not stop > start:
        raise MeasureError(f"empty window {start:g} to {stop:g} s")
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError(f"window {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, value)
    return float(np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def running_mean(time, value, span):
    """Mean of a piecewise-linear waveform over the span before each sample (less at the start of the run)."""
    if not span > 0:
        raise MeasureError(f"running mean over a span of {span:g} s")
    integral = np.concatenate(([0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)))
    lower = np.maximum(time - span, time[0])
    width = time - lower
    mean = value.astype(float).copy()
    wide = width > 0
    mean[wide] = (integral[wide] - np.interp(lower[wide], time, integral)) / width[wide]
    return mean


def wake_time(time, rise, enable, settle_start, settle_stop, window=250e-6, tolerance=0.03, floor=1e-4):
    """End of the first window after the enable edge from which every window's mean rise stays within
    the tolerance of the settled rise, counted from the edge."""
    settled = window_mean(time, rise, settle_start, settle_stop)
    if settled < floor:
        raise MeasureError(f"the settled envelope rise is {settled * 1e3:.4g} mV, so the channel gives no envelope")
    count = int(round((settle_stop - enable) / window))
    if count < 2 or abs(enable + count * window - settle_stop) > window * 1e-6:
        raise MeasureError("the windows do not tile the run from the enable edge to the end of the settled span")
    means = [window_mean(time, rise, enable + k * window, enable + (k + 1) * window) for k in range(count)]
    first = count
    while first > 0 and abs(means[first - 1] - settled) <= tolerance * settled:
        first -= 1
    if enable + first * window >= settle_start - 1e-12:
        raise MeasureError("no window qualifies: the envelope has not settled before the span that defines its settled value")
    return (first + 1) * window


def settle_time(time, value, start, final_start, final_stop, tolerance):
    """Time after start at which the waveform last leaves the band of the tolerance around its mean over
    [final_start, final_stop]; what follows final_stop is not looked at."""
    final = window_mean(time, value, final_start, final_stop)
    late = (time >= start) & (time <= final_stop)
    outside = late & (np.abs(value - final) > tolerance)
    if not np.any(late):
        raise MeasureError("no samples after the start")
    if not np.any(outside):
        return 0.0, final
    last = int(np.nonzero(outside)[0][-1])
    if last + 1 >= len(time) or time[last + 1] >= final_start:
        raise MeasureError("the waveform is still outside its band where its final value is taken")
    return float(time[last + 1] - start), final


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


# DEVICE CONSTANTS

KAPPA = 0.8  # subthreshold slope factor of the unit devices, 0.78 to 0.83 over the corners


def thermal_voltage():
    temperature = os.environ.get("SIGNOFF_TEMP")
    if temperature is None:
        raise MeasureError("SIGNOFF_TEMP is not set")
    return 8.617333e-5 * (float(temperature) + 273.15)


# LOG FIGURES

def logged_figures(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", path.read_text()):
        try:
            figures[name] = float(value)
        except ValueError:
            raise MeasureError(f"{path}: {name} = {value} is no number") from None
    return figures


def figure(figures, name):
    if name not in figures or not math.isfinite(figures[name]):
        raise MeasureError(f"the deck printed no {name}")
    return figures[name]


# BENCHES

def run_header(deck):
    """The lines of a sign-off run's deck that set the corner (models, options, temperature, supply), up to and
    with its include of the cells' netlists, which is made absolute."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"{deck}: no such file")
    lines = deck.read_text().splitlines()[1:]
    for index, line in enumerate(lines):
        words = line.split()
        if words[:1] == [".include"] and len(words) == 2 and words[1] == "cells.spice":
            header = [text for text in lines[:index] if text.strip() and not text.startswith("*")]
            if not any(text.lower().startswith(".lib") for text in header) or not any(
                    text.lower().startswith(".temp") for text in header):
                raise MeasureError(f"{deck}: no model library or temperature before the cells")
            return "\n".join(header + [f".include {deck.parent.resolve() / 'cells.spice'}"])
    raise MeasureError(f"{deck}: no include of cells.spice")


def sequencer_current(folder, vdd):
    """Supply current of the routed sequencer with seq_power, seq_hold and the buffers after ready, at the corner
    of the run in folder (benches/seq_supply.py, after_ready); the channel benches run the sequencer as RTL,
    which draws nothing."""
    try:
        return seq_supply.after_ready(folder / "sequencer", run_header(folder / "run.sp"), vdd)
    except (RuntimeError, SystemExit) as error:
        raise MeasureError(str(error)) from None


def wake(folder, sequencer=sequencer_current):
    figures = logged_figures(folder / "run.log")
    enable, tone_stop, stop = (figure(figures, name) for name in ("enable_s", "tone_stop_s", "stop_s"))
    time, columns = read_wrdata(folder / "wake.txt", ["envelope", "ready"])
    baseline = window_mean(time, columns["envelope"], stop - 1e-3, stop)
    rise = columns["envelope"] - baseline
    wake_s = wake_time(time, rise, enable, tone_stop - 1e-3, tone_stop)
    ready = np.nonzero((time > enable) & (columns["ready"] > figure(figures, "vdd_v") / 2))[0]
    if len(ready) == 0:
        raise MeasureError("ready never rose")
    ready_s = time[ready[0]] - enable
    values = {"wake_ms": wake_s * 1e3, "ready_ms": ready_s * 1e3, "ready_margin_ms": (ready_s - wake_s) * 1e3,
              "settled_rise_mv": window_mean(time, rise, tone_stop - 1e-3, tone_stop) * 1e3}
    analog_uw = figure(figures, "analog_uw")

    # Where the run of the routed sequencer fails, active_uw is left out, so that a row that reads it fails as
    # not measured while the wake-up figures still stand.
    vdd = figure(figures, "vdd_v")
    try:
        sequencer_uw = sequencer(folder, vdd) * vdd * 1e6
    except MeasureError as error:
        print(f"wake: no active_uw at this corner, because the sequencer's run failed: {error}")
        return values
    return {**values, "sequencer_uw": sequencer_uw, "active_uw": analog_uw + sequencer_uw}


RISE_FLOOR = 10e-6  # V, a twentieth of the smallest rise that the channel bench expects


def segment_means(folder, waveform, names):
    """Envelope mean over the last 1 ms of each segment of a run, the segments in the order of names."""
    figures = logged_figures(folder / "run.log")
    time, columns = read_wrdata(folder / waveform, ["envelope"])
    segment = figure(figures, "segment_s")
    first_end = figure(figures, "first_segment_end_s")
    means = {}
    for index, name in enumerate(names):
        end = first_end + index * segment
        means[name] = window_mean(time, columns["envelope"], end - 1e-3, end)
    return means


def channel(folder):
    names = ["silent", "twentieth", "half", "low", "high"]
    count = figure(logged_figures(folder / "run.log"), "segment_count")
    if count not in (3, 5):
        raise MeasureError(f"the run has {count:g} segments, not 3 or 5")
    names = names[:int(count)]
    means = segment_means(folder, "channel.txt", names)
    rises = {name: means[name] - means["silent"] for name in names[1:]}
    if rises["half"] < RISE_FLOOR or rises["twentieth"] < RISE_FLOOR:
        raise MeasureError(f"no envelope rise at 2 kHz: {rises['half'] * 1e3:.4g} and {rises['twentieth'] * 1e3:.4g} mV")
    result = {"track_db": 20 * math.log10(rises["half"] / rises["twentieth"]),
              "baseline_ratio": abs(means["silent"]) / rises["half"],
              "silent_mv": means["silent"] * 1e3}
    if count == 5:
        # An off-band rise under the floor is read at the floor, so select_db is then a lower bound.
        off_band = max(rises["low"], rises["high"], RISE_FLOOR)
        result["select_db"] = 20 * math.log10(rises["half"] / off_band)
    return result | {f"rise_{name}_mv": rise * 1e3 for name, rise in rises.items()}


LEVELS = {"half": 2, "eighth": 8, "thirty_second": 32, "hundred_twenty_eighth": 128}  # FS over the tone's peak


def levels(folder):
    means = segment_means(folder, "levels.txt", ["silent", *LEVELS])
    rises = {name: means[name] - means["silent"] for name in LEVELS}
    if rises["half"] < RISE_FLOOR:
        raise MeasureError(f"no envelope rise at FS/2: {rises['half'] * 1e3:.4g} mV")
    # A rise of a hundredth of the floor or less is a dead rectifier, which no dB figure can express.
    dead = [name for name in LEVELS if rises[name] <= RISE_FLOOR / 100]
    if dead:
        raise MeasureError(f"no envelope rise at {', '.join(dead)} of FS")
    ideal = {name: 20 * math.log10(LEVELS[name] / LEVELS["half"]) for name in LEVELS}
    error = {name: 20 * math.log10(rises["half"] / rises[name]) - ideal[name] for name in LEVELS if name != "half"}
    return ({"track_error_db": error["hundred_twenty_eighth"]}
            | {f"track_error_{name}_db": value for name, value in error.items() if name != "hundred_twenty_eighth"}
            | {f"rise_{name}_mv": rise * 1e3 for name, rise in rises.items()}
            | {"silent_mv": means["silent"] * 1e3})


def dynamic_range(folder):
    figures = logged_figures(folder / "run.log")
    noise = figure(figures, "noise_in_uv") * 1e-6
    inputs, distortions = [], []
    files = sorted(folder.glob("thd_*"))
    if not files:
        raise MeasureError("the deck wrote no THD runs")
    frequency = figure(figures, "tone_hz")
    for path in files:
        time, columns = read_wrdata(path, ["source", "bp"])
        start = time[-1] - 4 / frequency
        inputs.append(harmonics(time, columns["source"], frequency, start, 4)[0])
        distortions.append(thd(harmonics(time, columns["bp"], frequency, start, 4)))
    level, reached = level_at(inputs, distortions)
    result = {"thd1_mv": level * 1e3, "dr_db": 20 * math.log10(level / math.sqrt(2) / noise)}
    if not reached:
        print(f"note: THD stays under 1% up to {level * 1e3:.1f} mV peak, so thd1_mv and dr_db are lower bounds")
    return result


CLOCK_PERIOD = 1 / 32768


def first_high(time, value, level, start, stop):
    """First time in [start, stop] at which the waveform is above level, interpolated on its rising crossing;
    start itself if it is already above."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) == 0:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    if np.interp(start, time, value) > level:
        return float(start)
    above = inside[value[inside] > level]
    if len(above) == 0:
        raise MeasureError(f"the waveform stays under {level:g} from {start:g} to {stop:g} s")
    index = int(above[0])
    before = index - 1
    return float(time[before] + (level - value[before]) * (time[index] - time[before]) / (value[index] - value[before]))


def final_rise(time, value, level, start, stop):
    """Time from which the waveform stays above level until stop, interpolated on that rising crossing, and the
    time that it spent above level before it; start if it is above all along."""
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if len(inside) < 2:
        raise MeasureError(f"no samples from {start:g} to {stop:g} s")
    if np.interp(stop, time, value) <= level:
        raise MeasureError(f"the waveform is not above {level:g} at {stop:g} s")
    low = inside[value[inside] <= level]
    if len(low) == 0:
        return float(start), 0.0
    index = int(low[-1])
    rise = float(time[index] + (level - value[index]) * (time[index + 1] - time[index]) / (value[index + 1] - value[index]))
    before = inside[inside < index]
    steps = np.diff(time[before]) if len(before) > 1 else np.array([])
    early = float(np.sum(steps[value[before][:-1] > level])) if len(steps) else 0.0
    return rise, early


def first_pulse(time, value, level, start, stop):
    """Width of the first pulse above level that starts after start and ends before stop."""
    if np.interp(start, time, value) > level:
        raise MeasureError(f"the waveform is already above {level:g} at {start:g} s")
    rise = first_high(time, value, level, start, stop)
    after = time[time > rise]
    if len(after) == 0:
        raise MeasureError(f"the run ends at the rise at {rise:g} s")
    # the fall is sought from the first sample after the rise, where the waveform is above level
    fall = first_high(time, -value, -level, after[0], stop)
    if not fall > rise:
        raise MeasureError(f"the pulse from {rise:g} s does not end before {stop:g} s")
    return fall - rise


def startup(folder):
    figures = logged_figures(folder / "run.log")
    time, columns = read_wrdata(folder / "startup.txt", ["nbias", "pbias", "supply", "ready", "boost"])
    sleep_start, enable, stop = (figure(figures, name) for name in ("sleep_start_s", "enable_s", "stop_s"))
    if not 0 < sleep_start < enable or not (0.5e-3 < stop <= sleep_start or enable < stop):
        raise MeasureError(f"sleep at {sleep_start:g} s, enable at {enable:g} s and stop at {stop:g} s are out of order")
    level = figure(figures, "vdd_v") / 2

    # A run that stops before sleep_at holds the ramp alone, as at the crossings.
    phases = [(0.0, min(sleep_start, stop))] + ([(enable, stop)] if stop > enable else [])

    # A line within (Vt/kappa) ln(1.05) of its final level sets its unit current within 5%.
    band = thermal_voltage() / KAPPA * math.log(1.05)
    worst = 0.0
    for start, final_stop in phases:
        final_start = final_stop - 0.3e-3
        for name in ("nbias", "pbias"):
            worst = max(worst, settle_time(time, columns[name], start, final_start, final_stop, band)[0])
        # The supply current is taken as its mean over one period of the 32.768 kHz clock: the logic's output
        # edges (ready rises 2.5 ms after en) draw 10 ns of charging current, which is no bias current.
        supply = running_mean(time, columns["supply"], CLOCK_PERIOD)
        final = window_mean(time, supply, final_start, final_stop)
        worst = max(worst, settle_time(time, supply, start, final_start, final_stop, 0.05 * abs(final))[0])
    values = {"settle_ms": worst * 1e3}

    # READY AND BOOST, after the ramp and after enable from power-down
    # Each is left out on its own when its edge is missing, so that a latch that came up set still gives
    # ready_ms_from_ramp (near zero) and fails its row rather than the whole post.
    # ready is read where it rises for good; a high stretch before that, which a latch left set at the start
    # gives until its power-on clear, is reported apart as early_ready_us.
    ramp_stop = phases[0][1]
    events = {
        "ready_ms_from_ramp": lambda: final_rise(time, columns["ready"], level, 0.0, ramp_stop)[0] * 1e3,
        "early_ready_us": lambda: final_rise(time, columns["ready"], level, 0.0, ramp_stop)[1] * 1e6,
        "ramp_boost_cycles": lambda: first_pulse(time, columns["boost"], level, 0.0, ramp_stop) / CLOCK_PERIOD,
    }
    if len(phases) > 1:
        events["ready_ms_from_enable"] = lambda: (final_rise(time, columns["ready"], level, enable, stop)[0]
                                                  - enable) * 1e3
        events["enable_boost_cycles"] = lambda: first_pulse(time, columns["boost"], level, enable, stop) / CLOCK_PERIOD
    for name, event in events.items():
        try:
            values[name] = event()
        except MeasureError as error:
            print(f"startup: no {name}: {error}")
    return values


def seq_start(folder):
    figures = logged_figures(folder / "run.log")
    time, columns = read_wrdata(folder / "seq_start.txt", ["ready", "boost"])
    stop, level = figure(figures, "stop_s"), figure(figures, "vdd_v") / 2
    rise, early = final_rise(time, columns["ready"], level, 0.0, stop)
    values = {"ready_ms_from_start": rise * 1e3, "early_ready_us": early * 1e6}
    try:
        values["boost_cycles"] = first_pulse(time, columns["boost"], level, 0.0, stop) / CLOCK_PERIOD
    except MeasureError as error:
        print(f"seq_start: no boost_cycles: {error}")
    return values


# SAMPLER

TONE_SETTLE = 1.5e-3  # s from the tone's start to the first sample that counts in its rise
HOLD_DELAY = 2e-6  # s after a window closes, when the held level is read
QUIET_SPAN = 20e-6  # s before a window, whose mean is the level that a dip is taken from
DISTURBANCE_SPAN = 100e-6  # s from a window's opening over which vdda and ncas are watched


def span_extremes(time, value, start, stop):
    """Least and greatest value of a piecewise-linear waveform over [start, stop]."""
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError(f"span {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    points = np.concatenate((inside, ends))
    return float(points.min()), float(points.max())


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


BENCHES = {"gm_linear": gm_linear, "wake": wake, "channel": channel, "levels": levels, "dynamic_range": dynamic_range, "startup": startup,
           "sampler": sampler, "seq_start": seq_start}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}  (reads $SIGNOFF_DIR)", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = BENCHES[argv[1]](folder)
    except MeasureError as error:
        print(f"{argv[1]}: {error}")
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
