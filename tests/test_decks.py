import math
import re
import subprocess
from pathlib import Path

import pytest

import envelope

BENCHES = Path(__file__).resolve().parents[1] / "benches"

# ideal stand-ins for the bench models of benches/stimulus.inc, which need the kit
HOST = """
.param vdd = 1.2
.param fs = 40m
.param vcm_level = 0.6
.param tone_hz = 2k
.subckt ptat_ref out vdd vss
Iref vss out 10n
.ends
.subckt host_vcm out vss
Vsrc raw vss {vcm_level}
Rsrc raw out 1k
.ends
.subckt clock out vss
Vclk raw vss pulse(0 {vdd} 10u 100n 100n 15.1588u 30.5176u)
Rclk raw out 1k
.ends
.subckt mic src in vss
Rmic src in 300
Cmic in vss 10p
.ends
.subckt sample_load node vss
Cload node vss 1p
.ends
"""


def run_deck(tmp_path, bench, channel, edit=lambda text: text):
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    body = [line for line in lines[1:] if not line.startswith(".include")]
    deck = "\n".join([lines[0], HOST, channel, *body]) + "\n"
    (tmp_path / "deck.sp").write_text(edit(deck))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", result.stdout)}
    return result, figures


# SLEEP

# known currents into each pin of the channel, all unequal; en carries its current back out to the host
SLEEP_CHANNEL = """
.subckt channel in vcm iref en rst_n clk env env_ref ready vdd vss
Idd vdd vss 2n
Ivcm vcm vss 3n
Iin in vss 5n
Iclk clk vss 7n
Ien vss en 11n
Irst rst_n vss 13n
Riref iref vss 1k
Renv env vss 1G
Renv_ref env_ref vss 1G
.ends
"""


def test_sleep_counts_each_pin_with_its_sign(tmp_path):
    result, figures = run_deck(tmp_path, "sleep", SLEEP_CHANNEL)
    assert result.returncode == 0, result.stdout + result.stderr
    expected = {"idd_na": 2, "vcm_na": 3, "in_na": 5, "clk_na": 7, "en_na": -11, "rst_n_na": 13, "iref_na": 10,
                "host_na": 19}
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, rel=1e-3, abs=1e-3), name


def test_sleep_with_a_short_run_fails(tmp_path):
    result, figures = run_deck(tmp_path, "sleep", SLEEP_CHANNEL, lambda text: text.replace("tran 2u 3m", "tran 2u 1.5m"))
    assert result.returncode != 0
    assert "host_na" not in figures


# WAKE

def wake_channel(errors, boost_falls=True):
    """Each state node held at vcm plus its error (mV) around a boost pulse from 1.05 to 1.11 ms. Away from the
    falling edge every node sits 50 mV higher, which a sample at the wrong time would read."""
    fall = "1.11m 1.2 1.11002m 0" if boost_falls else "1.11m 1.2"
    nodes = []
    for node, error in errors.items():
        near = 0.59 + error * 1e-3
        nodes.append(f"V{node} {node}_src vss pwl(0 {near + 0.05} 1.09m {near + 0.05} 1.1m {near} 1.112m {near} "
                     f"1.113m {near + 0.05})")
    sources = "\n".join(nodes)
    return f"""
.subckt channel in vcm_pin iref en rst_n clk env env_ref ready vdd vss
Vboost boost vss pwl(0 0 1.05m 0 1.05002m 1.2 {fall})
Vvcm vcm vss 0.59
{sources}
Rlp lp_src lp 1k
Rbp bp_src bp 1k
Xbp b_src vss stub_bp
Renvc envc_src envc 1k
Rvs vs_src vs 1k
Venv env vss pwl(0 0 1m 0 3m 10m)
Venv_ref env_ref vss 0
Vready ready vss pwl(0 0 3.5m 0 3.50002m 1.2)
Riref iref vss 1k
Rin in vss 1G
.ends
.subckt stub_bp b_src vss
Rb b_src b 1k
.ends
"""


def test_wake_reads_each_clamped_node_at_the_end_of_boost(tmp_path):
    errors = {"lp": 2, "bp": -5, "b": 3, "envc": -7, "vs": 1}
    result, figures = run_deck(tmp_path, "wake", wake_channel(errors))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["vcm_internal_mv"] == pytest.approx(590, abs=0.01)
    assert figures["boost_end_ms"] == pytest.approx(0.11, abs=1e-3)
    for node, error in errors.items():
        assert figures[f"clamp_error_{node}_mv"] == pytest.approx(error, abs=0.01), node
    assert figures["clamp_error_max_mv"] == pytest.approx(7, abs=0.01)


def test_wake_takes_the_largest_error_by_size_in_either_order(tmp_path):
    errors = {"lp": 9, "bp": -5, "b": 3, "envc": -7, "vs": 1}
    result, figures = run_deck(tmp_path, "wake", wake_channel(errors))
    assert result.returncode == 0, result.stdout + result.stderr
    assert figures["clamp_error_max_mv"] == pytest.approx(9, abs=0.01)


def test_wake_without_the_end_of_boost_fails(tmp_path):
    errors = {"lp": 2, "bp": -5, "b": 3, "envc": -7, "vs": 1}
    result, figures = run_deck(tmp_path, "wake", wake_channel(errors, boost_falls=False))
    assert result.returncode != 0
    assert "clamp_error_max_mv" not in figures


# LEVELS

# full-wave rectifier of in about vcm into 1 kohm and 200 nF, so env follows the tone's amplitude exactly
RECTIFIER_CHANNEL = """
.subckt channel in vcm iref en rst_n clk env env_ref ready vdd vss
Brect vss env I = 1m*abs(v(in) - v(vcm))
Renv env vss 1k
Cenv env vss 200n
Venv_ref env_ref vss 0
Riref iref vss 1k
Rready ready vss 1G
.ends
"""


def test_levels_deck_steps_up_and_down_in_the_order_of_the_post(tmp_path):
    result, figures = run_deck(tmp_path, "levels", RECTIFIER_CHANNEL)
    assert result.returncode == 0, result.stdout + result.stderr
    (tmp_path / "run.log").write_text(result.stdout)
    values = envelope.levels(tmp_path)
    assert figures["segment_count"] == 8
    assert values["rise_half_mv"] == pytest.approx(2 / math.pi * 20, rel=0.01)
    for name in ("track_error_db", "track_error_up_db", "track_error_up_eighth_db", "track_error_down_eighth_db",
                 "track_error_up_thirty_second_db", "track_error_down_thirty_second_db"):
        assert values[name] == pytest.approx(0.0, abs=0.05), name
