import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

from .transconductor import nominal_gm, thermal_voltage


class ParameterError(Exception):
    pass


# FILE LAYOUT: section, key, attribute, lowest and highest accepted value
LAYOUT = [
    ("corner", "temperature_c", "temperature", -55.0, 150.0),
    ("corner", "vdd_v", "vdd", 0.5, 2.0),
    ("transconductor", "ib_a", "ib", 1e-10, 1e-6),
    ("transconductor", "kappa", "kappa", 0.4, 1.0),
    ("transconductor", "m", "m", 0.05, 5.0),
    ("transconductor", "mirror_pole_hz", "mirror_pole", 1e3, 1e10),
    ("transconductor", "output_conductance_s", "output_conductance", 0.0, 1e-7),
    ("transconductor", "output_capacitance_f", "output_capacitance", 0.0, 1e-11),
    ("transconductor", "input_capacitance_f", "input_capacitance", 0.0, 1e-11),
    ("transconductor", "input_coupling_f", "input_coupling", -1e-11, 1e-11),
    ("capacitors", "c1_f", "c1", 1e-13, 2e-10),
    ("capacitors", "ca_f", "ca", 1e-13, 2e-10),
    ("capacitors", "cb_f", "cb", 1e-13, 2e-10),
]


@dataclass(frozen=True)
class Parameters:
    corner: str
    temperature: float
    vdd: float
    ib: float
    kappa: float
    m: float
    mirror_pole: float
    output_conductance: float
    output_capacitance: float
    input_capacitance: float
    input_coupling: float
    c1: float
    ca: float
    cb: float

    @property
    def vt(self):
        return thermal_voltage(self.temperature)

    @property
    def gm(self):
        """Gm of one gm_dd, kappa Ib/3Vt at m = 0.5."""
        return nominal_gm(self.ib, self.kappa, self.vt, self.m)


def read_parameters(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"{path}: cannot read ({error.strerror})") from None
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ParameterError(f"{path}: not TOML ({error})") from None

    corner = table.get("corner", {}).get("name")
    if not isinstance(corner, str) or not corner:
        raise ParameterError(f"{path}: no corner name")
    values = {"corner": corner}
    for section, key, attribute, low, high in LAYOUT:
        value = table.get(section, {}).get(key)
        if value is None:
            raise ParameterError(f"{path}: [{section}] has no {key}")
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{path}: [{section}] {key} = {value!r} is not a number")
        if not low <= value <= high:
            raise ParameterError(f"{path}: [{section}] {key} = {value:g} lies outside {low:g} to {high:g}")
        values[attribute] = float(value)
    return Parameters(**values)


def write_parameters(path, parameters):
    by_attribute = {field.name: getattr(parameters, field.name) for field in fields(parameters)}
    lines = []
    for section in ("corner", "transconductor", "capacitors"):
        lines.append(f"[{section}]")
        if section == "corner":
            lines.append(f'name = "{parameters.corner}"')
        for owner, key, attribute, _, _ in LAYOUT:
            if owner == section:
                lines.append(f"{key} = {by_attribute[attribute]:.9g}")
        lines.append("")
    Path(path).write_text("\n".join(lines))
