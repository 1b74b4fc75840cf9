import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# instances of gm_dd whose devices the deck probes
GM_DD_PATHS = ("xbp.xg1a",)
PROBE = re.compile(r"@n\.(?P<path>[\w.]+?)\.xm(?P<device>\w+?)\.n(?P<model>sg13_lv_[np]mos)\[(?P<quantity>\w+)\]")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(Exception):
    pass


# NETLISTS

def subcircuit_devices(text, name):
    """Devices of one subcircuit as {instance: (drain, gate, source, bulk, model)}."""
    devices, inside, found = {}, False, False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == name:
            inside = found = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        if inside and words[0][0] in "Xx" and len(words) >= 6 and words[5].startswith("sg13_lv_"):
            devices[words[0]] = (words[1], words[2], words[3], words[4], words[5])
    if not found:
        raise BenchError(f"no subcircuit {name} in the netlist")
    if not devices:
        raise BenchError(f"subcircuit {name} holds no MOS devices")
    return devices


def fingers_of(text, devices):
    return {line.split()[0]: finger_count(line) for line in text.splitlines()
            if line.split() and line.split()[0] in devices}


def finger_count(line):
    match = re.search(r"\bng=(\d+)", line)
    return int(match.group(1)) if match else 1


def match_devices(schematic, schematic_fingers, drawn, drawn_fingers):
    """Instances of the drawn netlist for each schematic device, found by gate, bulk and the pair of
    drain and source nets, since extraction renumbers devices and may swap drain and source."""
    if set(drawn) == set(schematic):
        return {name: [name] for name in schematic}
    found = {}
    for name, (drain, gate, source, bulk, model) in schematic.items():
        key = (gate, bulk, model, frozenset((drain, source)))
        found[name] = sorted(instance for instance, (d, g, s, b, m) in drawn.items()
                             if (g, b, m, frozenset((d, s))) == key)
        count = sum(drawn_fingers[instance] for instance in found[name])
        if count != schematic_fingers[name]:
            raise BenchError(f"{name}: {schematic_fingers[name]} fingers in the schematic, {count} in the drawn cell")
    return found


def rewrite_probes(deck, instances):
    """Probe the drawn devices in place of the schematic ones. Every finger of a device carries
    the same VDS, so one finger gives vds and vdss and the sum of them gives ids."""
    def replace(match):
        if match.group("path") not in GM_DD_PATHS:
            return match.group(0)
        name = "XM" + match.group("device")
        lookup = {key.lower(): value for key, value in instances.items()}
        if name.lower() not in lookup:
            raise BenchError(f"the deck probes {name}, which gm_dd does not have")
        fingers = lookup[name.lower()]
        quantity = match.group("quantity")

        def probe(instance):
            return f"@n.{match.group('path')}.{instance.lower()}.n{match.group('model')}[{quantity}]"
        if quantity in ("vds", "vdss"):
            return probe(fingers[0])
        if quantity == "ids":
            return "(" + " + ".join(probe(instance) for instance in fingers) + ")"
        raise BenchError(f"no rule for the quantity {quantity} of a drawn device")
    return PROBE.sub(replace, deck)


def figures(log):
    values = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} = {match.group(2)} is not a number") from None
    if "min_margin_vt" not in values:
        raise BenchError("the deck printed no min_margin_vt")
    return values


# BENCH

def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as error:
        raise BenchError(f"signoff environment incomplete ({error})") from None

    schematic_text = (ROOT / "build" / "xschem" / "gm_dd.spice").read_text()
    schematic = subcircuit_devices(schematic_text, "gm_dd")
    drawn_text = netlist.read_text()
    drawn = subcircuit_devices(drawn_text, "gm_dd")
    instances = match_devices(schematic, fingers_of(schematic_text, schematic), drawn, fingers_of(drawn_text, drawn))

    lines = (ROOT / "benches" / "margins.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    deck = "\n".join([lines[0], f".include {header}", f".include {netlist}", *lines[1:]]) + "\n"
    path = folder / "margins_run.sp"
    path.write_text(rewrite_probes(deck, instances))
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "margins_run.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)", line, re.IGNORECASE):
            raise BenchError(line.strip())
    for name, value in figures(log).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"margins: {error}", file=sys.stderr)
        sys.exit(1)
