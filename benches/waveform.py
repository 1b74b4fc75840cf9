import math
import os
import re
from pathlib import Path

import numpy as np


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


def span_extremes(time, value, start, stop):
    """Least and greatest value of a piecewise-linear waveform over [start, stop]."""
    if start < time[0] - 1e-12 or stop > time[-1] + 1e-12:
        raise MeasureError(f"span {start:g} to {stop:g} s lies outside the run ({time[0]:g} to {time[-1]:g} s)")
    inside = value[(time > start) & (time < stop)]
    ends = np.interp([start, stop], time, value)
    points = np.concatenate((inside, ends))
    return float(points.min()), float(points.max())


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
