#!/usr/bin/env python3
"""Print the table of doc/long_runs.md from the folders that `make crossings` leaves under build/crossings."""
import csv
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CROSSINGS = ROOT / "build" / "crossings"
CORNERS = ["typ", "slow_cold", "fast_hot", "fs", "sf", "slow_best_passives", "fast_worst_passives"]
FOLDER = re.compile(r"^(?P<corner>.+?)(?:_reset_high_[\d.]+|_stop_at_\w+?)?_temp_(?P<temp>[\d.]+)_vdd_(?P<vdd>[\d.]+)$")
POINTS = [(corner, temp, vdd) for corner in CORNERS for temp in (0.0, 70.0) for vdd in (1.08, 1.32)]

# bench, row, heading, format; a row with a reset level gives two values, to vss and to vdd
COLUMNS = [
    ("sleep", "host_current_total", "host current in power-down (nA)", "{:.2f}"),
    ("wake", "wake_up", "wake_ms", "{:.2f}"),
    ("wake", "active_power_corners", "active power (uW)", "{:.3f}"),
    ("levels", "envelope_tracking", "tracking error (dB)", "{:.2f}"),
    ("dynamic_range", "thd_full_scale", "1% THD input (mV)", "{:.1f}"),
    ("dynamic_range", "dynamic_range", "DR (dB)", "{:.1f}"),
    ("sampler", "sampled_rise", "sampled rise (%, vss / vdd)", "{:+.2f}"),
    ("sampler", "sample_vdda_dip", "vdda dip (mV, vss / vdd)", "{:.2f}"),
    ("startup", "ready_after_ramp_crossings", "ready after the ramp (ms)", "{:.3f}"),
    ("startup", "startup", "settle_ms", "{:.2f}"),
]

# signoff leaves a row out of values.csv when one of its runs gave no value; those rows are then read from the
# figure that each run's post printed
PRINTED = {("levels", "envelope_tracking"): "track_error_db"}


def point_of(where):
    words = where.split()
    fields = dict(word.split("=", 1) for word in words[1:])
    key = (words[0], float(fields["temp"]), float(fields["vdd"]))
    reset = fields.get("reset_high")
    return key, None if reset is None else float(reset)


def read_bench(bench):
    """Values of each row at each point, and the points whose run folder exists."""
    table = CROSSINGS / bench / "spec" / "values.csv"
    if not table.exists():
        return None, set()
    values = {}
    with table.open() as handle:
        for entry in csv.DictReader(handle):
            key, reset = point_of(entry["where"])
            values.setdefault((entry["row"], key), {})[reset] = float(entry["value"])
    runs = set()
    missing = {row: name for (owner, row), name in PRINTED.items()
               if owner == bench and not any(known == row for known, _ in values)}
    for folder in (CROSSINGS / bench / "spec" / bench).iterdir():
        match = FOLDER.match(folder.name)
        if not match:
            sys.exit(f"crossings_table: unexpected run folder {folder}")
        key = (match["corner"], float(match["temp"]), float(match["vdd"]))
        runs.add(key)
        post = folder / "post.log"
        for row, name in missing.items():
            found = re.search(rf"^{name} = (\S+)", post.read_text(), re.M) if post.exists() else None
            if found:
                values[(row, key)] = {None: float(found[1])}
    return values, runs


def cell(values, runs, row, key, form):
    if values is None:
        return "not run"
    found = values.get((row, key))
    if not found:
        return "stopped" if key in runs else "not run"
    if set(found) == {None}:
        return form.format(found[None])
    return " / ".join(form.format(found[level]) if level in found else "stopped" for level in (0.0, 1.0))


def main():
    benches = {bench: read_bench(bench) for bench in {column[0] for column in COLUMNS}}
    if all(values is None for values, _ in benches.values()):
        sys.exit(f"crossings_table: nothing under {CROSSINGS}; run make crossings first")
    print("| corner | temp (C) | vdd (V) | " + " | ".join(column[2] for column in COLUMNS) + " |")
    print("|---" * (3 + len(COLUMNS)) + "|")
    for key in POINTS:
        cells = [cell(*benches[bench], row, key, form) for bench, row, _, form in COLUMNS]
        print(f"| {key[0]} | {key[1]:.0f} | {key[2]} | " + " | ".join(cells) + " |")


if __name__ == "__main__":
    main()
