import math

import numpy as np
import pytest

import start
import waveform
from waveform import MeasureError
from wrdata import write_wrdata


# STARTUP: READY AND BOOST

PERIOD = 1 / 32768


def test_first_high_interpolates_the_crossing():
    time = np.linspace(0, 1e-3, 11)
    assert start.first_high(time, time * 1.2e3, 0.6, 0.0, 1e-3) == pytest.approx(0.5e-3)


def test_first_high_already_above_at_the_start():
    time = np.linspace(0, 1e-3, 11)
    assert start.first_high(time, np.full(11, 1.2), 0.6, 0.2e-3, 1e-3) == pytest.approx(0.2e-3)


def test_first_high_that_never_comes_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError):
        start.first_high(time, np.full(11, 0.5), 0.6, 0.0, 1e-3)


def test_final_rise_skips_an_early_high_stretch():
    time = np.linspace(0, 3e-3, 30001)
    ready = np.where((time < 1e-6) | (time > 2.6e-3), 1.2, 0.0)
    rise, early = start.final_rise(time, ready, 0.6, 0.0, 3e-3)
    assert rise == pytest.approx(2.6e-3, abs=0.2e-6)
    assert early == pytest.approx(1e-6, abs=0.2e-6)


def test_final_rise_of_a_waveform_high_all_along():
    time = np.linspace(0, 3e-3, 301)
    assert start.final_rise(time, np.full(301, 1.2), 0.6, 0.0, 3e-3) == (0.0, 0.0)


def test_final_rise_of_a_waveform_that_falls_again_fails():
    time = np.linspace(0, 3e-3, 301)
    with pytest.raises(MeasureError):
        start.final_rise(time, np.where((time > 1e-3) & (time < 2e-3), 1.2, 0.0), 0.6, 0.0, 3e-3)


def test_first_pulse_of_two_periods():
    time = np.linspace(0, 1e-3, 100001)
    boost = np.where((time > 0.1e-3) & (time < 0.1e-3 + 2 * PERIOD), 1.2, 0.0)
    assert start.first_pulse(time, boost, 0.6, 0.0, 1e-3) / PERIOD == pytest.approx(2.0, abs=0.01)


def test_first_pulse_that_does_not_end_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        start.first_pulse(time, np.where(time > 0.5e-3, 1.2, 0.0), 0.6, 0.0, 1e-3)


def startup_folder(tmp_path, ready_at=(2.6e-3, 6.55e-3), boost_at=(0.12e-3, 4.07e-3), latch_set=False,
                   nbias_tau=0.1e-3, pbias_tau=0.1e-3, stop=7e-3):
    time = np.linspace(0, stop, round(stop * 1e7) + 1)
    sleep, enable = 3e-3, 4e-3
    awake = (time <= sleep) | (time >= enable)
    since = np.where(time <= sleep, time, time - enable)
    nbias = np.where(awake, 0.3 * (1 - np.exp(-since / nbias_tau)), 0.0)
    pbias = np.where(awake, 0.4 * (1 - np.exp(-since / pbias_tau)), 0.0)
    supply = np.where(awake, 400e-9, 1e-9)
    ready = np.where(((time > ready_at[0]) & (time <= sleep)) | (time > ready_at[1]), 1.2, 0.0)
    if latch_set:
        ready = np.where(time <= sleep, 1.2, ready)
    boost = np.zeros_like(time)
    for edge in boost_at:
        boost = np.where((time > edge) & (time < edge + 2 * PERIOD), 1.2, boost)
    write_wrdata(tmp_path / "startup.txt", time, nbias=nbias, pbias=pbias, supply=supply, ready=ready, boost=boost)
    (tmp_path / "run.log").write_text(f"sleep_start_s = {sleep}\nenable_s = {enable}\nstop_s = {stop}\nvdd_v = 1.2\n")
    return tmp_path


def test_startup_ready_and_boost_after_the_ramp_and_after_enable(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    values = start.startup(startup_folder(tmp_path))
    assert values["ready_ms_from_ramp"] == pytest.approx(2.6, abs=1e-3)
    assert values["early_ready_us"] == 0.0
    assert values["ready_ms_from_enable"] == pytest.approx(2.55, abs=1e-3)
    assert values["ramp_boost_cycles"] == pytest.approx(2.0, abs=0.01)
    assert values["enable_boost_cycles"] == pytest.approx(2.0, abs=0.01)


def test_startup_that_stops_at_sleep_reads_the_ramp_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    values = start.startup(startup_folder(tmp_path, ready_at=(2.7e-3, 6.55e-3), stop=3e-3))
    assert values["ready_ms_from_ramp"] == pytest.approx(2.7, abs=1e-3)
    assert values["ramp_boost_cycles"] == pytest.approx(2.0, abs=0.01)
    assert "ready_ms_from_enable" not in values and "enable_boost_cycles" not in values


def test_startup_that_stops_while_asleep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        start.startup(startup_folder(tmp_path, stop=3.5e-3))


def test_startup_with_the_latch_set_reads_ready_at_once(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    values = start.startup(startup_folder(tmp_path, boost_at=(4.07e-3,), latch_set=True))
    assert values["ready_ms_from_ramp"] == 0.0 and values["early_ready_us"] == 0.0
    assert "ramp_boost_cycles" not in values and "no ramp_boost_cycles" in capsys.readouterr().out
    assert values["enable_boost_cycles"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("nbias_tau, pbias_tau", [(0.1e-3, 0.2e-3), (0.2e-3, 0.1e-3)])
def test_startup_settle_takes_the_slower_line_in_either_order(tmp_path, monkeypatch, nbias_tau, pbias_tau):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    band = waveform.thermal_voltage() / waveform.KAPPA * math.log(1.05)
    expected = max(nbias_tau * math.log(0.3 / band), pbias_tau * math.log(0.4 / band))
    settle = start.startup(startup_folder(tmp_path, nbias_tau=nbias_tau, pbias_tau=pbias_tau))["settle_ms"]
    assert settle == pytest.approx(expected * 1e3, rel=0.01)


def test_startup_without_ready_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    folder = startup_folder(tmp_path)
    text = (folder / "startup.txt").read_text().splitlines()
    (folder / "startup.txt").write_text("\n".join([text[0].replace("ready", "other")] + text[1:]) + "\n")
    with pytest.raises(MeasureError):
        start.startup(folder)


def test_startup_with_a_garbled_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    folder = startup_folder(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("vdd_v = 1.2", "vdd_v = x"))
    with pytest.raises(MeasureError):
        start.startup(folder)


def seq_start_folder(tmp_path, ready_at=2.52e-3, early=0.0):
    time = np.linspace(0, 3e-3, 30001)
    ready = np.where((time < early) | (time > ready_at), 1.2, 0.0)
    boost = np.where((time > 0.1e-3) & (time < 0.1e-3 + 2 * PERIOD), 1.2, 0.0)
    write_wrdata(tmp_path / "seq_start.txt", time, ready=ready, boost=boost)
    (tmp_path / "run.log").write_text("stop_s = 0.003\nvdd_v = 1.2\n")
    return tmp_path


def test_seq_start_reads_ready_after_the_power_on_clear(tmp_path):
    values = start.seq_start(seq_start_folder(tmp_path, early=2e-6))
    assert values["ready_ms_from_start"] == pytest.approx(2.52, abs=1e-3)
    assert values["early_ready_us"] == pytest.approx(2.0, abs=0.2)
    assert values["boost_cycles"] == pytest.approx(2.0, abs=0.01)


def test_seq_start_with_a_latch_that_stays_set(tmp_path):
    values = start.seq_start(seq_start_folder(tmp_path, ready_at=-1.0))
    assert values["ready_ms_from_start"] == 0.0


def test_seq_start_without_a_waveform_fails(tmp_path):
    folder = seq_start_folder(tmp_path)
    (folder / "seq_start.txt").unlink()
    with pytest.raises(MeasureError):
        start.seq_start(folder)


def test_seq_start_with_a_garbled_waveform_fails(tmp_path):
    folder = seq_start_folder(tmp_path)
    lines = (folder / "seq_start.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "seq_start.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        start.seq_start(folder)
