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
DESIGN = ROOT / "rtl" / "wake_seq.sv"

# bench: (testbench top, its sources beside the design, the figure it must print)
BENCHES = {
    "seq_bench": ("wake_seq_tb", ["wake_seq_model.sv", "wake_seq_tb.sv"], "failures"),
    "seq_reset": ("wake_seq_reset_tb", ["wake_seq_reset_tb.sv"], "unknown_outputs"),
}


def simulate(name, work):
    top, sources, figure = BENCHES[name]
    work.mkdir(parents=True, exist_ok=True)
    image = work / f"{top}.vvp"

    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image), str(DESIGN)]
                           + [str(HERE / source) for source in sources])
    if build.returncode != 0:
        sys.exit(f"{name}: iverilog failed")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sys.stdout.write(run.stdout)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        sys.exit(f"{name}: vvp exited with {run.returncode}")
    if not re.search(rf"^{figure} = \d+$", run.stdout, re.M):
        sys.exit(f"{name}: no {figure} line in the simulation output")


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        sys.exit(f"usage: run_icarus.py {'|'.join(BENCHES)}")
    given = os.environ.get("SIGNOFF_DIR")
    with nullcontext(given) if given else tempfile.TemporaryDirectory() as folder:
        simulate(argv[0], Path(folder))


if __name__ == "__main__":
    main(sys.argv[1:])
