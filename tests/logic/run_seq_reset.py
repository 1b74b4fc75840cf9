#!/usr/bin/env python3
import os
import re
import subprocess
import sys
import tempfile
from contextlib import nullcontext
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
SOURCES = [ROOT / "rtl" / "wake_seq.sv", HERE / "wake_seq_reset_tb.sv"]
FIGURE = re.compile(r"^unknown_outputs = \d+$", re.M)


def main():
    given = os.environ.get("SIGNOFF_DIR")
    with nullcontext(given) if given else tempfile.TemporaryDirectory() as folder:
        simulate(Path(folder))


def simulate(work):
    work.mkdir(parents=True, exist_ok=True)
    image = work / "wake_seq_reset_tb.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", "wake_seq_reset_tb", "-o", str(image)]
                           + [str(source) for source in SOURCES])
    if build.returncode != 0:
        sys.exit("seq_reset: iverilog failed")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        sys.exit(f"seq_reset: vvp exited with {run.returncode}")
    if not FIGURE.search(run.stdout):
        sys.exit("seq_reset: no unknown_outputs line in the simulation output")


if __name__ == "__main__":
    main()
