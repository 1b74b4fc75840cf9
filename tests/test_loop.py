import math
import re
from pathlib import Path

import numpy as np
import pytest

from loop import FS_CURRENT, STATES, phase_margin, rect_loop
from waveform import MeasureError

ROOT = Path(__file__).resolve().parents[1]

FREQUENCY = np.logspace(1, 8, 281)


def integrator_and_pole(frequency, unity, pole):
    """T = (w1/s)/(1 + s/wp): with wp = w1 it crosses unity at 0.786 w1 with 90 - atan(0.786) = 51.83 deg."""
    s = 2j * math.pi * frequency
    return (2 * math.pi * unity / s) / (1 + s / (2 * math.pi * pole))


def test_phase_margin_of_an_integrator_and_a_pole():
    margin, crossing = phase_margin(FREQUENCY, integrator_and_pole(FREQUENCY, 1e3, 1e3))
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.2)
    assert crossing == pytest.approx(x * 1e3, rel=0.01)


def test_phase_margin_of_positive_feedback_is_negative():
    margin, _ = phase_margin(FREQUENCY, -integrator_and_pole(FREQUENCY, 1e3, 1e3))
    assert margin == pytest.approx(51.83 - 180, abs=0.3)


def test_phase_margin_takes_the_worst_of_two_crossings():
    # a resonance of Q = 5 at 10 kHz lifts the gain back over unity after the crossing near 3 kHz, whose margin
    # is near 85 deg; at the falling crossing above the resonance the phase is past -180 deg
    s = 2j * math.pi * FREQUENCY
    w0 = 2 * math.pi * 1e4
    loop = integrator_and_pole(FREQUENCY, 3e3, 1e8) / (1 + s / (5 * w0) + (s / w0) ** 2)
    margin, crossing = phase_margin(FREQUENCY, loop)
    assert crossing > 1e4
    assert margin < -30


def test_phase_margin_without_a_crossing_fails():
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, np.full(len(FREQUENCY), 0.5 + 0j))


def test_phase_margin_of_a_garbled_sweep_fails():
    loop = integrator_and_pole(FREQUENCY, 1e3, 1e3)
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY[::-1], loop)
    loop[5] = np.nan
    with pytest.raises(MeasureError):
        phase_margin(FREQUENCY, loop)


# THE BENCH'S POST

def write_state(folder, state, unity, pole, x_mv=-1.0, current=None, drive_mv=None):
    if current is None:
        current = STATES[state] * FS_CURRENT
    if drive_mv is None:
        drive_mv = STATES[state] * 40 + 0.1
    loop = integrator_and_pole(FREQUENCY, unity, pole)
    lines = ["frequency loop_re loop_im"] + [f"{f:.12e} {t.real:.12e} {t.imag:.12e}" for f, t in zip(FREQUENCY, loop)]
    (folder / f"loop_{state}").write_text("\n".join(lines) + "\n")
    # MP takes what Gr brings into x, MN brings what it takes; a standing 1 pA in the other one
    mp = max(current, 0) + 1e-12
    mn = max(-current, 0) + 1e-12
    return [f"x_offset_{state}_mv = {x_mv}", f"drive_{state}_mv = {drive_mv}", f"steering_mn_{state}_a = {mn:.6e}",
            f"steering_mp_{state}_a = {-mp:.6e}"]


def write_bench(folder, poles, **changes):
    log = []
    for state in STATES:
        log += write_state(folder, state, 1e3, poles.get(state, 1e6), **changes.get(state, {}))
    (folder / "run.log").write_text("\n".join(log) + "\n")


def test_rect_loop_reads_each_state_and_takes_the_least_margin(tmp_path):
    write_bench(tmp_path, {"silent": 1e3})
    values = rect_loop(tmp_path)
    assert values["phase_margin_silent_deg"] == pytest.approx(51.83, abs=0.2)
    assert values["phase_margin_sourcing_deg"] > 85
    assert values["phase_margin_deg"] == pytest.approx(51.83, abs=0.2)


@pytest.mark.parametrize("first, second", [("sourcing", "sinking_256th"), ("sinking_256th", "sourcing")])
def test_rect_loop_takes_the_worst_in_either_order(tmp_path, first, second):
    # the first state listed has the lower margin in one case, the later one in the other
    write_bench(tmp_path, {first: 1e3, second: 2e3})
    values = rect_loop(tmp_path)
    assert values["phase_margin_deg"] == pytest.approx(values[f"phase_margin_{first}_deg"])
    assert values[f"phase_margin_{first}_deg"] < values[f"phase_margin_{second}_deg"]


def test_rect_loop_fails_on_a_state_with_the_wrong_sign_of_current(tmp_path):
    write_bench(tmp_path, {}, sourcing={"current": -FS_CURRENT})
    with pytest.raises(MeasureError, match="sourcing"):
        rect_loop(tmp_path)


def test_rect_loop_fails_when_x_is_not_held(tmp_path):
    write_bench(tmp_path, {}, sinking={"x_mv": 45.0})
    with pytest.raises(MeasureError, match="sinking"):
        rect_loop(tmp_path)


def test_rect_loop_fails_on_a_state_that_op_did_not_find(tmp_path):
    # the current lies within its slack, but bp - vs is far from the FS/256 drive
    write_bench(tmp_path, {}, sourcing_256th={"current": -0.3e-12, "drive_mv": -17.0})
    with pytest.raises(MeasureError, match="sourcing_256th"):
        rect_loop(tmp_path)


def test_rect_loop_takes_a_drive_within_its_slack(tmp_path):
    write_bench(tmp_path, {}, sinking_256th={"drive_mv": -0.156 + 0.31})
    assert rect_loop(tmp_path)["phase_margin_deg"] > 85


def test_rect_loop_fails_on_a_missing_state(tmp_path):
    write_bench(tmp_path, {})
    (tmp_path / "loop_sinking_sixteenth").unlink()
    with pytest.raises(MeasureError):
        rect_loop(tmp_path)


def test_rect_loop_fails_on_a_garbled_sweep(tmp_path):
    write_bench(tmp_path, {})
    path = tmp_path / "loop_silent"
    path.write_text(path.read_text().replace("e+01", "e+0x", 1))
    with pytest.raises(MeasureError):
        rect_loop(tmp_path)


def test_rect_loop_fails_without_the_operating_point(tmp_path):
    write_bench(tmp_path, {})
    log = tmp_path / "run.log"
    log.write_text(log.read_text().replace("x_offset_silent_mv", "x_offset_silent"))
    with pytest.raises(MeasureError):
        rect_loop(tmp_path)


# THE DECK AGAINST THE CHANNEL

def instances(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if re.match(r"X\w+ ", line)}


def test_rect_loop_joins_the_blocks_as_the_channel_does():
    """Every block of spice/channel.sp but the sequencer sits in the deck on the same nets, vss as 0, save the
    rect's vcm pin, which takes the injection."""
    channel = instances((ROOT / "spice" / "channel.sp").read_text())
    deck = instances((ROOT / "benches" / "rect_loop.sp").read_text())
    for name, nets in channel.items():
        if name == "Xctl":
            continue
        expected = ["0" if net == "vss" else net for net in nets]
        if name == "Xrect":
            expected[3] = "vcm_rect"
        assert deck.get(name) == expected, name
