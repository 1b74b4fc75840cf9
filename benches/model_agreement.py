import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from string import Template

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import Parameters, channel_peak, kappa_from_gm, read_parameters, thermal_voltage, write_parameters  # noqa: E402

DESIGN_M = 0.5  # diffusor strength of the design, which sets kappa = 3 Vt Gm / Ib


class BenchError(Exception):
    pass


# DECKS

def capacitor_geometry(path, instance):
    """The w= and l= of a cap_cmim instance in a SPICE file, exactly as written there."""
    pattern = re.compile(rf"^{instance}\s+\S+\s+\S+\s+cap_cmim\s+(w=\S+\s+l=\S+)\s*$", re.IGNORECASE)
    found = [match.group(1) for match in map(pattern.match, Path(path).read_text().splitlines()) if match]
    if len(found) != 1:
        raise BenchError(f"{path}: expected one cap_cmim {instance}, found {len(found)}")
    return found[0]


def channel_deck(header, netlist):
    """benches/channel_ac.sp with the corner's header and cells, as signoff runs it."""
    lines = (ROOT / "benches" / "channel_ac.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"


def run_ngspice(deck, text, names):
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = result.stdout + result.stderr
    deck.with_suffix(".log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{deck.name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE) or "aborted" in line.lower():
            raise BenchError(f"{deck.name}: {line.strip()}")
    return figures(log, names, deck.name)


def figures(log, names, source):
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*(\w+) = (\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{source}: {match.group(1)} = {match.group(2)} is not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise BenchError(f"{source}: no {', '.join(missing)} in the output")
    bad = [name for name in names if not math.isfinite(values[name])]
    if bad:
        raise BenchError(f"{source}: {', '.join(bad)} not finite")
    return values


# BLOCK FIGURES TO PARAMETERS

def block_parameters(blocks, corner, temperature, vdd):
    ib = blocks["ib_a"]
    if blocks["gm_2k_imag_s"] >= 0:
        raise BenchError("the transconductance at 2 kHz shows no lag, so no mirror pole can be taken from it")
    phase_lag = math.atan2(-blocks["gm_2k_imag_s"], blocks["gm_2k_real_s"])
    vt = thermal_voltage(temperature)
    return Parameters(
        corner=corner,
        temperature=temperature,
        vdd=vdd,
        ib=ib,
        kappa=kappa_from_gm(blocks["gm_s"], ib, vt, DESIGN_M),
        m=DESIGN_M,
        mirror_pole=2e3 / math.tan(phase_lag),
        output_conductance=blocks["output_conductance_s"],
        output_capacitance=blocks["output_capacitance_f"],
        input_capacitance=blocks["input_capacitance_f"],
        input_coupling=blocks["input_coupling_f"],
        c1=blocks["c1_f"],
        ca=blocks["ca_f"],
        cb=blocks["cb_f"],
    )


BLOCK_FIGURES = ["ib_a", "gm_s", "gm_2k_real_s", "gm_2k_imag_s", "input_capacitance_f",
                 "input_coupling_f", "output_conductance_s", "output_capacitance_f", "c1_f", "ca_f", "cb_f"]


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
        corner = os.environ["SIGNOFF_CORNER"]
        temperature = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment incomplete ({error})") from None

    # BLOCK SIMULATIONS
    geometry = {
        "C1_GEOMETRY": capacitor_geometry(ROOT / "spice" / "lp1.sp", "XC1"),
        "CA_GEOMETRY": capacitor_geometry(ROOT / "spice" / "bp2.sp", "XCa"),
        "CB_GEOMETRY": capacitor_geometry(ROOT / "spice" / "bp2.sp", "XCb"),
    }
    template = Template((ROOT / "benches" / "model_blocks.sp").read_text())
    blocks_deck = template.safe_substitute(SIGNOFF_HEADER=header, SIGNOFF_NETLIST=netlist, ROOT=str(ROOT),
                                           **geometry)
    blocks = run_ngspice(folder / "model_blocks.sp", blocks_deck, BLOCK_FIGURES)

    # PARAMETER FILE, read back as the model reads it
    parameter_file = folder / "model_parameters.toml"
    write_parameters(parameter_file, block_parameters(blocks, corner, temperature, vdd))
    parameters = read_parameters(parameter_file)

    # MODEL
    model_f0, model_gain = channel_peak(parameters)
    ideal_f0, _ = channel_peak(parameters, loaded=False)
    unloaded = replace(parameters, input_capacitance=0.0, input_coupling=0.0, output_capacitance=0.0)
    ungated_f0, _ = channel_peak(unloaded)

    # TRANSISTOR CHANNEL
    channel = run_ngspice(folder / "model_channel.sp", channel_deck(header, netlist), ["f0_hz", "peak_gain"])

    print(f"model_ib_na = {parameters.ib * 1e9:.6g}")
    print(f"model_gm_ns = {parameters.gm * 1e9:.6g}")
    print(f"model_kappa = {parameters.kappa:.6g}")
    print(f"model_mirror_pole_khz = {parameters.mirror_pole / 1e3:.6g}")
    print(f"model_input_capacitance_ff = {parameters.input_capacitance * 1e15:.6g}")
    print(f"model_ideal_f0_hz = {ideal_f0:.6g}")
    print(f"model_f0_without_gate_load_hz = {ungated_f0:.6g}")
    print(f"model_f0_hz = {model_f0:.6g}")
    print(f"model_peak_gain = {model_gain:.6g}")
    print(f"transistor_f0_hz = {channel['f0_hz']:.6g}")
    print(f"transistor_peak_gain = {channel['peak_gain']:.6g}")
    print(f"f0_error_pct = {abs(model_f0 / channel['f0_hz'] - 1) * 100:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError, ValueError) as error:
        print(f"model_agreement: {error}", file=sys.stderr)
        sys.exit(1)
