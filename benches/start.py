import math

import numpy as np

from waveform import (KAPPA, MeasureError, figure, logged_figures, read_wrdata, running_mean, settle_time,
                      thermal_voltage, window_mean)


# EDGES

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


# BENCHES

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
