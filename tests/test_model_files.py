import math
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import model
from model import ParameterError
from model.records import Channel, tone, tone_bursts

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import model_agreement  # noqa: E402
from model_agreement import BenchError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TYPICAL = CASES / "model_parameters_typ.toml"


# PARAMETER FILE

def test_parameter_file_reads_the_typical_corner():
    parameters = model.read_parameters(TYPICAL)
    assert parameters.corner == "typ"
    assert parameters.ib == pytest.approx(9.297e-9, rel=1e-3)
    assert parameters.gm == pytest.approx(97.34e-9, rel=1e-3)
    assert parameters.ca > parameters.c1 > parameters.cb


def test_parameter_file_round_trip(tmp_path):
    parameters = model.read_parameters(TYPICAL)
    model.write_parameters(tmp_path / "p.toml", parameters)
    assert model.read_parameters(tmp_path / "p.toml") == parameters


def edited(tmp_path, old, new):
    text = TYPICAL.read_text()
    assert old in text
    path = tmp_path / "p.toml"
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new", [
    ("kappa = ", "kappa_typo = "),                  # incomplete
    ("[capacitors]", "[capacitor]"),                # a whole section missing
    ('name = "typ"', ""),                           # no corner
    ("ib_a = ", "ib_a = x"),                        # garbled
    ("ib_a = ", 'ib_a = "1e-8" #'),                 # a string
    ("m = 0.5", "m = true"),                        # a flag
    ("m = 0.5", "m = nan"),
    ("[transconductor]", "transconductor]"),        # not TOML
])
def test_garbled_or_incomplete_parameter_file_fails(tmp_path, old, new):
    with pytest.raises(ParameterError):
        model.read_parameters(edited(tmp_path, old, new))


@pytest.mark.parametrize("key, value", [("kappa", "7.0"), ("kappa", "0.07"), ("ib_a", "-9e-9"), ("c1_f", "1.4e-8")])
def test_out_of_range_parameter_fails(tmp_path, key, value):
    text = TYPICAL.read_text().splitlines()
    lines = [f"{key} = {value}" if line.startswith(f"{key} = ") else line for line in text]
    path = tmp_path / "p.toml"
    path.write_text("\n".join(lines))
    with pytest.raises(ParameterError):
        model.read_parameters(path)


def test_missing_or_empty_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        model.read_parameters(tmp_path / "none.toml")
    (tmp_path / "empty.toml").write_text("")
    with pytest.raises(ParameterError):
        model.read_parameters(tmp_path / "empty.toml")


# BENCH OUTPUT

def test_figures_are_read_by_name():
    log = "Doing analysis\ngm_s = 9.7342E-08\nib_a = 9.29708E-09\n"
    assert model_agreement.figures(log, ["gm_s", "ib_a"], "log") == {"gm_s": 9.7342e-08, "ib_a": 9.29708e-09}


@pytest.mark.parametrize("log", ["gm_s = 9.7E-08\n", "gm_s = 9.7E-08\nib_a = abc\n", "gm_s = 1\nib_a = nan\n", ""])
def test_missing_or_garbled_figure_fails(log):
    with pytest.raises(BenchError):
        model_agreement.figures(log, ["gm_s", "ib_a"], "log")


def test_capacitor_geometry(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("XC1 lp vss cap_cmim w=98.2u l=98.2u\nXCa bp vss cap_cmim w=1u l=2u\n")
    assert model_agreement.capacitor_geometry(deck, "XC1") == "w=98.2u l=98.2u"
    with pytest.raises(BenchError):
        model_agreement.capacitor_geometry(deck, "XCb")
    deck.write_text("XC1 lp vss cap_cmim w=1u l=1u\nXC1 lp vss cap_cmim w=2u l=2u\n")
    with pytest.raises(BenchError):
        model_agreement.capacitor_geometry(deck, "XC1")


def block_figures(**changes):
    figures = {"ib_a": 10e-9, "gm_s": 100e-9, "gm_2k_real_s": 100e-9, "gm_2k_imag_s": -100e-9 * math.tan(math.radians(2)),
               "input_capacitance_f": 0.3e-12, "input_coupling_f": 0.02e-12, "output_conductance_s": 40e-12,
               "output_capacitance_f": 14e-15, "c1_f": 14e-12, "ca_f": 26e-12, "cb_f": 8e-12}
    figures.update(changes)
    return figures


def test_block_parameters():
    parameters = model_agreement.block_parameters(block_figures(), "typ", 27.0, 1.2)
    assert parameters.kappa == pytest.approx(3 * model.thermal_voltage(27.0) * 100e-9 / 10e-9, rel=1e-9)
    assert parameters.mirror_pole == pytest.approx(2e3 / math.tan(math.radians(2)), rel=1e-9)
    assert parameters.gm == pytest.approx(100e-9, rel=1e-9)


def test_block_parameters_with_a_leading_gm_fail():
    with pytest.raises(BenchError):
        model_agreement.block_parameters(block_figures(gm_2k_imag_s=1e-9), "typ", 27.0, 1.2)


def test_channel_deck_takes_the_corner():
    deck = model_agreement.channel_deck("/run/header.spice", "/run/cells.spice").splitlines()
    assert deck[0].startswith("channel_ac")
    assert deck[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert not any("$ROOT" in line for line in deck)


# LONG RECORDS

RATE = 48000


def test_envelope_of_a_small_tone_at_the_centre():
    parameters = model.read_parameters(TYPICAL)
    centre, gain = model.channel_peak(parameters)
    amplitude = 1e-3
    result = Channel(parameters, RATE).run(tone(centre, amplitude, 0.2, RATE))
    settled = slice(RATE // 10, None)
    assert np.max(np.abs(result["bp"][settled])) == pytest.approx(gain * amplitude, rel=0.01)
    # full-wave mean of a sine: 2/pi of its peak
    assert np.mean(result["envelope"][settled]) == pytest.approx(2 / np.pi * gain * amplitude, rel=0.02)


def test_large_tone_is_compressed():
    parameters = model.read_parameters(TYPICAL)
    centre, _ = model.channel_peak(parameters)
    channel = Channel(parameters, RATE)
    small = channel.run(tone(centre, 1e-3, 0.2, RATE))["envelope"][RATE // 10:].mean()
    large = channel.run(tone(centre, 80e-3, 0.2, RATE))["envelope"][RATE // 10:].mean()
    assert 0.5 < large / (80 * small) < 0.95


def test_tone_bursts_are_gated():
    bursts = tone_bursts(1000.0, 1.0, 0.2, RATE, period=0.1, length=0.05)
    assert np.all(bursts[int(0.06 * RATE):int(0.099 * RATE)] == 0)
    assert np.max(np.abs(bursts[:int(0.05 * RATE)])) == pytest.approx(1.0, abs=1e-3)
