import math
from pathlib import Path

import numpy as np

import seq_supply
from waveform import MeasureError, figure, logged_figures, read_wrdata, span_extremes, window_mean


# WAKE-UP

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


# ENVELOPE RISES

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


READ_ERROR = 0.01  # rms error of the host's averaged reading, over the rise


def ripple(time, value, start, stop, rise):
    """Peak-to-peak ripple of the envelope over [start, stop], and the number of samples at random phase whose
    mean reads the rise within READ_ERROR rms."""
    low, high = span_extremes(time, value, start, stop)
    mean = window_mean(time, value, start, stop)
    rms = math.sqrt(window_mean(time, (value - mean) ** 2, start, stop))
    return {"ripple_pct": (high - low) / rise * 100, "ripple_mv": (high - low) * 1e3,
            "samples_for_one_pct": max(1, math.ceil((rms / rise / READ_ERROR) ** 2))}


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

    # ripple over the last 1 ms of the FS/2 segment
    figures = logged_figures(folder / "run.log")
    end = figure(figures, "first_segment_end_s") + names.index("half") * figure(figures, "segment_s")
    time, columns = read_wrdata(folder / "channel.txt", ["envelope"])
    result |= ripple(time, columns["envelope"], end - 1e-3, end, rises["half"])
    return result | {f"rise_{name}_mv": rise * 1e3 for name, rise in rises.items()}


LEVELS = {"half": 2, "eighth": 8, "thirty_second": 32, "hundred_twenty_eighth": 128}  # FS over the tone's peak
STEPS = ["up_hundred_twenty_eighth", "up_thirty_second", "up_eighth", "half", "down_eighth", "down_thirty_second",
         "down_hundred_twenty_eighth"]  # the deck's tone segments after silence, in time order


def levels(folder):
    count = figure(logged_figures(folder / "run.log"), "segment_count")
    if count != len(STEPS) + 1:
        raise MeasureError(f"the run has {count:g} segments, not {len(STEPS) + 1}")
    means = segment_means(folder, "levels.txt", ["silent", *STEPS])
    rises = {name: means[name] - means["silent"] for name in STEPS}
    if rises["half"] < RISE_FLOOR:
        raise MeasureError(f"no envelope rise at FS/2: {rises['half'] * 1e3:.4g} mV")

    # A rise of a hundredth of the floor or less is a dead rectifier, which no dB figure can express.
    dead = [name for name in STEPS if rises[name] <= RISE_FLOOR / 100]
    if dead:
        raise MeasureError(f"no envelope rise at {', '.join(dead)} of FS")

    error = {}
    for name in STEPS:
        if name != "half":
            level = name.split("_", 1)[1]
            ideal = 20 * math.log10(LEVELS[level] / LEVELS["half"])
            error[name] = 20 * math.log10(rises["half"] / rises[name]) - ideal
    return ({"track_error_db": error["down_hundred_twenty_eighth"], "track_error_up_db": error["up_hundred_twenty_eighth"]}
            | {f"track_error_{name}_db": value for name, value in error.items() if not name.endswith("twenty_eighth")}
            | {f"rise_{name}_mv": rise * 1e3 for name, rise in rises.items()}
            | {"silent_mv": means["silent"] * 1e3})
