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
NETLIST = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "wake_seq" / "base" / "6_final.v"
CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
CORNERS = {
    "typ": ("mos_tt", 1.2, 27),
    "slow_cold": ("mos_ss", 1.08, 0),
    "fast_hot": ("mos_ff", 1.32, 70),
}
PERIOD = 30.5176e-6

DECK = """wake_seq routed netlist, supply current
.lib cornerMOSlv.lib {models}
.temp {temp}
.include {cells}
{instances}

vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 10u 100n 100n {half} {period})
rclk clk_source clk 1k
ven en_source 0 0
ren en_source en 1k
vrst rst_source 0 pwl(0 0 5u 0 5.1u {vdd})
rrst rst_source rst_n 1k
cpd_b pd_b 0 10f
cboost boost 0 10f
cready ready 0 10f

* rshunt gets the transient past the release edge at slow_cold, where it
* stopped with 'timestep too small'. It adds well under 1 nA of supply current.
.options method=gear reltol=1e-4 rshunt=1e12
.control
set num_threads=1
save i(vsupply) v(pd_b)
tran 50n {stop}
meas tran idd avg i(vsupply) from={start} to={stop}
meas tran pd_b_level avg v(pd_b) from={start} to={stop}
.endc
.end
"""


def spice_name(net):
    return re.sub(r"[^A-Za-z0-9_]", "_", net.strip().lstrip("\\"))


def cell_pins():
    pins = {}
    for line in CELLS.read_text().splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            pins[words[1]] = words[2:]
    return pins


def instances():
    pins = cell_pins()
    text = re.sub(r"/\*.*?\*/", "", NETLIST.read_text(), flags=re.S)
    lines = []
    for number, (cell, body) in enumerate(re.findall(r"^\s*(sg13g2_\w+)\s+\S+\s*\((.*?)\);", text, re.M | re.S)):
        connections = {pin: spice_name(net) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", body)}
        connections.update(VDD="vdd", VSS="0")
        nodes = [connections.get(pin) or f"open_{number}_{pin}" for pin in pins[cell]]
        lines.append(f"X{number} {' '.join(nodes)} {cell}")
    if len(lines) < 20:
        sys.exit(f"seq_supply: only {len(lines)} cells read from {NETLIST}")
    return "\n".join(lines)


def simulate(work, corner, cells):
    models, vdd, temp = CORNERS[corner]
    deck = work / f"supply_{corner}.sp"
    deck.write_text(DECK.format(models=models, temp=temp, cells=CELLS, instances=cells, vdd=vdd,
                                half=PERIOD / 2 - 100e-9, period=PERIOD, start=0.1e-3, stop=0.6e-3))
    run = subprocess.run(["ngspice", "-b", deck.name], cwd=work, capture_output=True, text=True,
                         env=dict(os.environ, PDK="ihp-sg13g2"))
    (work / f"supply_{corner}.log").write_text(run.stdout + run.stderr)
    idd = re.search(r"^idd\s*=\s*(\S+)", run.stdout, re.M)
    level = re.search(r"^pd_b_level\s*=\s*(\S+)", run.stdout, re.M)
    if run.returncode != 0 or not idd or not level:
        sys.exit(f"seq_supply: ngspice failed at {corner}")
    if float(level.group(1)) > vdd / 2:
        sys.exit(f"seq_supply: pd_b is high with en low at {corner}")
    return -float(idd.group(1)) * 1e9


def main():
    if not NETLIST.exists():
        sys.exit(f"seq_supply: no routed netlist, run flow/run_flow.py first")
    cells = instances()
    spiceinit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    given = os.environ.get("SIGNOFF_DIR")
    with nullcontext(given) if given else tempfile.TemporaryDirectory() as folder:
        work = Path(folder)
        (work / ".spiceinit").write_text(spiceinit.read_text())
        corners = sys.argv[1:] or list(CORNERS)
        for corner in corners:
            print(f"seq_idd_en_low_{corner}_na = {simulate(work, corner, cells):.2f}", flush=True)


if __name__ == "__main__":
    main()
