#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from pathlib import Path

FLOW = Path(__file__).resolve().parent
ROOT = FLOW.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "wake_seq" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "wake_seq" / "base"
PLATFORM = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.08),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 1.32),
}
DERATE = 0.05

# One corner a session, so that no latency of one corner mixes into the other.
STA = """
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
extract_parasitics -ext_model_file {rules}
write_spef {spef}
read_spef {spef}
set_timing_derate -early {early}
set_timing_derate -late {late}

puts "setup_slack [sta::worst_slack -max]"
puts "hold_slack [sta::worst_slack -min]"
puts "antenna_violations [check_antennas]"

# POWER, en LOW
# Case analysis on the gate latch crashes report_power, so its output is held
# by an activity of zero instead.
set_case_analysis 0 [get_ports en]
set_case_analysis 1 [get_ports rst_n]
set_power_activity -input -activity 0
set_power_activity -pins [get_pins -of_objects [get_nets gate_open] -filter "direction==output"] -activity 0 -duty 0
report_power

# POWER, en HIGH AFTER READY
unset_case_analysis [get_ports en]
set_case_analysis 1 [get_ports en]
set_power_activity -pins [get_pins -hierarchical */Q] -activity 0 -duty 0
set_power_activity -pins [get_pins -of_objects [get_nets gate_open] -filter "direction==output"] -activity 0 -duty 1
report_power
"""


def fail(message, log=None):
    if log is not None and log.exists():
        sys.stderr.write("".join(log.read_text(errors="replace").splitlines(True)[-40:]))
    sys.exit(f"seq_flow: {message}")


def run_flow():
    WORK.mkdir(parents=True, exist_ok=True)
    log = WORK / "make.log"
    make = ["make", "-C", str(PLATFORM.parents[1]), f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}"]
    with log.open("w") as output:
        for target in (["clean_all"], []):
            if subprocess.run(make + target, stdout=output, stderr=subprocess.STDOUT).returncode != 0:
                fail("the OpenROAD flow failed, see " + str(log), log)
    for name in ("6_final.odb", "6_final.sdc", "6_final.gds"):
        if not (RESULTS / name).exists():
            fail(f"the flow left no {name}")


def route_violations():
    report = REPORTS / "5_route_drc.rpt"
    if not report.exists():
        fail("no detailed-route DRC report")
    return len(re.findall(r"violation type", report.read_text()))


def time_corner(corner):
    liberty, vdd = CORNERS[corner]
    script = WORK / f"sta_{corner}.tcl"
    log = WORK / f"sta_{corner}.log"
    script.write_text(STA.format(odb=RESULTS / "6_final.odb", liberty=PLATFORM / "lib" / liberty,
                                 sdc=RESULTS / "6_final.sdc", rules=PLATFORM / "IHP_rcx_patterns.rules",
                                 spef=WORK / f"6_final_{corner}.spef", early=1 - DERATE, late=1 + DERATE))
    run = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)],
                         capture_output=True, text=True)
    log.write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "Error" in run.stdout:
        fail(f"timing at the {corner} corner failed, see {log}", log)

    figures = {}
    for name in ("setup_slack", "hold_slack", "antenna_violations"):
        match = re.search(rf"^{name} (\S+)$", run.stdout, re.M)
        if not match:
            fail(f"no {name} at the {corner} corner", log)
        figures[name] = float(match.group(1))
    totals = re.findall(r"^Total\s+\S+\s+\S+\s+(\S+)\s+(\S+)", run.stdout, re.M)
    if len(totals) != 2:
        fail(f"report_power gave {len(totals)} totals at the {corner} corner", log)
    for state, (leakage, total) in zip(("en_low", "en_high"), totals):
        figures[f"idd_{state}_na"] = float(total) / vdd * 1e9
        figures[f"leakage_{state}_na"] = float(leakage) / vdd * 1e9
    for name in ("setup_slack", "hold_slack"):
        if abs(figures[name]) > 1e12:
            fail(f"{name} at the {corner} corner is unconstrained")
    return figures


def main(argv):
    # `make flow` builds the layout (--build); the sign-off bench times and counts what it built.
    if "--build" in argv:
        run_flow()
        return
    for name in ("6_final.odb", "6_final.sdc", "6_final.v"):
        if not (RESULTS / name).exists():
            fail(f"no {name}: build the flow first (make flow)")
    violations = route_violations()
    corners = {corner: time_corner(corner) for corner in CORNERS}

    for corner, figures in corners.items():
        print(f"# {corner}: " + ", ".join(f"{name} {value:.4g}" for name, value in figures.items()))
        violations += int(figures["antenna_violations"])
        for state in ("en_low", "en_high"):
            print(f"cells_idd_{state}_{corner}_na = {figures[f'idd_{state}_na']:.2f}")
    print(f"setup_slack_ns = {min(f['setup_slack'] for f in corners.values()):.3f}")
    print(f"hold_slack_ns = {min(f['hold_slack'] for f in corners.values()):.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main(sys.argv[1:])
