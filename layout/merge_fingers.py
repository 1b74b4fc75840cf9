import re
import sys
from pathlib import Path

SIZES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
GEOMETRY = ("ad", "as", "pd", "ps")


class MergeError(Exception):
    pass


def number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)([fpnum]?)", text, re.IGNORECASE)
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SIZES[match.group(2).lower()]


def device(line):
    words = line.split()
    if len(words) < 6:
        raise MergeError(f"device line too short: {line}")
    parameters = {}
    for word in words[6:]:
        if "=" not in word:
            raise MergeError(f"unparsed word {word} in: {line}")
        key, value = word.split("=", 1)
        parameters[key] = value
    for key in ("w", "l", *GEOMETRY):
        if key not in parameters:
            raise MergeError(f"no {key}= in: {line}")
    return words[0], words[1:5], words[5], parameters


def merge(text):
    """Fingers are parallel when gate, bulk, model, length, finger width and the pair of drain and source nets
    agree. Each group becomes one device of ng fingers, whose width and junction geometry are the sums."""
    out, groups, order, inside = [], {}, [], False
    for line in text.splitlines():
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = True
        elif words and words[0].lower().startswith(".ends"):
            for key in order:
                out.append(merged_line(groups[key]))
            inside = False
            order = []
            groups = {}
        if inside and words and words[0][0] in "Xx" and len(words) > 5 and words[5].startswith("sg13_"):
            name, (drain, gate, source, bulk), model, parameters = device(line)
            key = (gate, bulk, model, frozenset((drain, source)), parameters["l"], parameters["w"])
            if key not in groups:
                groups[key] = []
                order.append(key)
            groups[key].append((name, (drain, gate, source, bulk), model, parameters))
            continue
        out.append(line)
    if inside:
        raise MergeError("the netlist ends inside a subcircuit")
    return "\n".join(out) + "\n"


def merged_line(fingers):
    name, (drain, gate, source, bulk), model, first = fingers[0]
    count = len(fingers)
    width = number(first["w"])
    sums = {key: sum(number(parameters[key]) for *_, parameters in fingers) for key in GEOMETRY}
    extra = " ".join(f"{key}={value}" for key, value in first.items() if key not in ("w", "l", "ng", *GEOMETRY))
    geometry = " ".join(f"{key}={sums[key]:.6g}" for key in GEOMETRY)
    return (f"{name} {drain} {gate} {source} {bulk} {model} w={width * count:.6g} l={first['l']} ng={count} "
            f"{geometry} {extra}").rstrip()


def main(argv):
    if len(argv) != 3:
        print("usage: merge_fingers.py EXTRACTED MERGED", file=sys.stderr)
        return 2
    try:
        Path(argv[2]).write_text(merge(Path(argv[1]).read_text()))
    except (MergeError, OSError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
