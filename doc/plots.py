"""Datasheet plots from the runs of `signoff run signoff/dorvox.toml` (build/signoff/dorvox/spec, or the folder
given as the argument).

Writes doc/plots/*.png; the PNG files in the repository were made by this script."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RUNS = ROOT / "build" / "signoff" / "dorvox" / "spec"
OUT = ROOT / "doc" / "plots"
CORNERS = ["typ", "slow_cold", "fast_hot"]


def columns(path):
    lines = path.read_text().split("\n")
    header = lines[0].split()
    table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    return {name: table[:, index] for index, name in enumerate(header)}


def response():
    figure, axes = plt.subplots(figsize=(5.5, 3.5))
    for corner in CORNERS:
        data = columns(RUNS / "channel_ac" / corner / "channel_ac.txt")
        axes.semilogx(data["frequency"], 20 * np.log10(data["h"]), label=corner)
    axes.set(xlabel="frequency (Hz)", ylabel="bp / in (dB)", ylim=(-40, 5))
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "response.png", dpi=110)


def transconductance():
    figure, axes = plt.subplots(figsize=(5.5, 3.5))
    for corner in CORNERS:
        data = columns(RUNS / "gm_linear" / corner / "gm_linear.txt")
        middle = len(data["sweep_gm"]) // 2
        axes.plot(data["sweep_input"] * 1e3, data["sweep_gm"] / data["sweep_gm"][middle], label=corner)
    axes.axhspan(0.99, 1.01, color="grey", alpha=0.2)
    axes.set(xlabel="differential input (mV)", ylabel="gm / gm(0)", ylim=(0.9, 1.05))
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "gm.png", dpi=110)


def noise():
    figure, axes = plt.subplots(figsize=(5.5, 3.5))
    for corner in CORNERS:
        data = columns(RUNS / "dynamic_range" / corner / "noise_spectrum.txt")
        axes.loglog(data["frequency"], data["inoise_spectrum"] * 1e6, label=corner)
    axes.set(xlabel="frequency (Hz)", ylabel="input-referred noise (uV/sqrt(Hz))")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "noise.png", dpi=110)


LEVELS = {"half": 2, "eighth": 8, "thirty_second": 32, "hundred_twenty_eighth": 128}
FULL_SCALE_MV = 40


def logged(path):
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition(" = ")
        if value:
            values[name.strip()] = float(value)
    return values


def envelope():
    figure, axes = plt.subplots(figsize=(5.5, 3.5))
    amplitudes = np.array([FULL_SCALE_MV / divisor for divisor in LEVELS.values()])
    for corner in CORNERS:
        values = logged(RUNS / "levels" / corner / "post.log")
        # levels steps the tone up and then down; the plot takes the down order, the tracking row's
        rises = np.array([values["rise_half_mv" if name == "half" else f"rise_down_{name}_mv"] for name in LEVELS])
        axes.loglog(amplitudes, rises, "o-", label=corner)
        if corner == "typ":
            proportional = rises[0] * amplitudes / amplitudes[0]
    axes.loglog(amplitudes, proportional, "k--", label="proportional, through typ at FS/2")
    axes.set(xlabel="2 kHz input amplitude A (mV peak)", ylabel="env - env_ref rise (mV)")
    axes.grid(True, which="both", alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "envelope.png", dpi=110)


def wake():
    data = columns(RUNS / "wake" / "typ" / "wake.txt")
    figure, axes = plt.subplots(figsize=(5.5, 3.5))
    axes.plot(data["time"] * 1e3, data["envelope"] * 1e3, label="env - env_ref")
    # The swing while the followers' supply comes up at the release runs off this scale; ready is low then.
    settled = data["envelope"][data["time"] > 2e-3].max() * 1e3
    top = 1.3 * settled
    axes.plot(data["time"] * 1e3, data["ready"] / data["ready"].max() * settled, label="ready (scaled)")
    axes.set(xlabel="time (ms)", ylabel="mV", ylim=(-0.5 * top, top))
    axes.grid(True, alpha=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(OUT / "wake.png", dpi=110)


if __name__ == "__main__":
    if len(sys.argv) > 1:
        RUNS = Path(sys.argv[1])
    OUT.mkdir(parents=True, exist_ok=True)
    for plot in (response, transconductance, noise, envelope, wake):
        try:
            plot()
        except (OSError, KeyError) as error:
            sys.exit(f"plots: {plot.__name__}: {error}")
