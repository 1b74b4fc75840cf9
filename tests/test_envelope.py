import math
from pathlib import Path

import numpy as np
import pytest

import envelope
from waveform import MeasureError
from wrdata import write_wrdata


# WAKE-UP

def exponential_rise(tau, settled=10e-3, enable=1e-3, stop=9e-3):
    time = np.linspace(0, stop, 90001)
    rise = np.where(time > enable, settled * (1 - np.exp(-(time - enable) / tau)), 0.0)
    return time, rise


def expected_wake(tau, window=250e-6, tolerance=0.03):
    # window k holds the mean of R (1 - exp(-t/tau)); its shortfall is tau/W exp(-kW/tau)(1 - exp(-W/tau))
    k = 0
    while tau / window * math.exp(-k * window / tau) * (1 - math.exp(-window / tau)) > tolerance:
        k += 1
    return (k + 1) * window


@pytest.mark.parametrize("tau", [0.3e-3, 0.6e-3])
def test_wake_time_of_a_known_rc_envelope(tau):
    time, rise = exponential_rise(tau)
    wake = envelope.wake_time(time, rise, 1e-3, 8e-3, 9e-3)
    assert wake == pytest.approx(expected_wake(tau), abs=1e-9)


def test_wake_time_doubles_with_the_time_constant():
    short = envelope.wake_time(*exponential_rise(0.3e-3), 1e-3, 8e-3, 9e-3)
    long = envelope.wake_time(*exponential_rise(0.6e-3), 1e-3, 8e-3, 9e-3)
    assert 1.6 < long / short < 2.4


def test_wake_time_with_the_tone_off_fails():
    time = np.linspace(0, 9e-3, 9001)
    with pytest.raises(MeasureError):
        envelope.wake_time(time, 1e-6 * np.sin(2 * np.pi * 2e3 * time), 1e-3, 8e-3, 9e-3)


def test_wake_time_of_a_falling_envelope_fails():
    time, rise = exponential_rise(0.3e-3)
    with pytest.raises(MeasureError):
        envelope.wake_time(time, -rise, 1e-3, 8e-3, 9e-3)


def test_wake_time_of_an_envelope_still_rising_fails():
    time, rise = exponential_rise(20e-3)
    with pytest.raises(MeasureError):
        envelope.wake_time(time, rise, 1e-3, 8e-3, 9e-3)


# CHANNEL

def segment_folder(tmp_path, name, rises, silent):
    segment, first_end = 4e-3, 5e-3
    time = np.linspace(0, first_end + 4 * segment, 21001)
    envelope = np.full_like(time, silent)
    # each level starts just after its boundary, as a settled envelope would
    for index, rise in enumerate(rises):
        envelope[time > first_end + index * segment + 20e-6] = silent + rise
    write_wrdata(tmp_path / name, time, envelope=envelope)
    (tmp_path / "run.log").write_text(f"first_segment_end_s = {first_end}\nsegment_s = {segment}\n"
                                      f"segment_count = {len(rises) + 1}\n")
    return tmp_path


def channel_folder(tmp_path, rises, silent=0.2e-3):
    return segment_folder(tmp_path, "channel.txt", rises, silent)


@pytest.mark.parametrize("low, high", [(2e-3, 1e-3), (1e-3, 2e-3)])
def test_channel_takes_the_larger_off_band_rise(tmp_path, low, high):
    figures = envelope.channel(channel_folder(tmp_path, [1e-3, 10e-3, low, high]))
    assert figures["track_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["select_db"] == pytest.approx(20 * math.log10(10 / 2), abs=0.01)


def test_channel_with_swapped_segments_fails_its_rise(tmp_path):
    figures = envelope.channel(channel_folder(tmp_path, [10e-3, 1e-3, 2e-3, 1e-3]))
    assert figures["track_db"] == pytest.approx(-20.0, abs=0.1)


def test_channel_without_a_rise_fails(tmp_path):
    with pytest.raises(MeasureError):
        envelope.channel(channel_folder(tmp_path, [0.0, 0.0, 0.0, 0.0]))


def test_channel_with_a_garbled_log_fails(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3])
    (folder / "run.log").write_text("segment_s = 0.004\nfirst_segment_end_s = five\n")
    with pytest.raises(MeasureError):
        envelope.channel(folder)


def test_channel_without_off_band_segments_gives_no_selectivity(tmp_path):
    figures = envelope.channel(channel_folder(tmp_path, [1e-3, 10e-3]))
    assert figures["track_db"] == pytest.approx(20.0, abs=0.01)
    assert "select_db" not in figures


def test_channel_with_an_unknown_segment_count_fails(tmp_path):
    with pytest.raises(MeasureError):
        envelope.channel(channel_folder(tmp_path, [1e-3, 10e-3, 2e-3]))


def test_channel_baseline_ratio_of_a_known_offset(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3])
    assert envelope.channel(folder)["baseline_ratio"] == pytest.approx(0.02, rel=1e-3)


def test_channel_baseline_ratio_takes_a_negative_offset_by_size(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3], silent=-1e-3)
    figures = envelope.channel(folder)
    assert figures["baseline_ratio"] == pytest.approx(0.1, rel=1e-3)
    assert figures["silent_mv"] == pytest.approx(-1.0, rel=1e-3)


def test_channel_baseline_ratio_without_a_waveform_fails(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3])
    (folder / "channel.txt").unlink()
    with pytest.raises(MeasureError):
        envelope.channel(folder)


# LEVEL SWEEP

def levels_folder(tmp_path, rises, silent=0.2):
    return segment_folder(tmp_path, "levels.txt", rises, silent)


def test_levels_of_an_ideal_rectifier(tmp_path):
    figures = envelope.levels(levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.125e-3]))
    assert figures["track_error_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["track_error_eighth_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["rise_half_mv"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("short, expected", [(2.0, 20 * math.log10(2)), (0.5, -20 * math.log10(2))])
def test_levels_catch_a_factor_of_two_at_the_lowest_level(tmp_path, short, expected):
    figures = envelope.levels(levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.125e-3 / short]))
    assert figures["track_error_db"] == pytest.approx(expected, abs=0.01)


def test_levels_in_swapped_order_give_a_large_error(tmp_path):
    figures = envelope.levels(levels_folder(tmp_path, [0.125e-3, 0.5e-3, 2e-3, 8e-3]))
    assert figures["track_error_db"] == pytest.approx(-20 * math.log10(64) * 2, abs=0.01)


def test_levels_with_a_falling_envelope_fail(tmp_path):
    with pytest.raises(MeasureError):
        envelope.levels(levels_folder(tmp_path, [-8e-3, -2e-3, -0.5e-3, -0.125e-3]))


def test_levels_dead_at_the_lowest_level_fail(tmp_path):
    with pytest.raises(MeasureError):
        envelope.levels(levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.0]))


def test_levels_without_a_waveform_fail(tmp_path):
    (tmp_path / "run.log").write_text("first_segment_end_s = 0.005\nsegment_s = 0.004\n")
    with pytest.raises(MeasureError):
        envelope.levels(tmp_path)


def test_levels_with_a_garbled_waveform_fail(tmp_path):
    folder = levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.125e-3])
    (folder / "levels.txt").write_text("time envelope\n0 0.2\n0.001 nope\n")
    with pytest.raises(MeasureError):
        envelope.levels(folder)


def test_levels_with_a_missing_segment_length_fail(tmp_path):
    folder = levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.125e-3])
    (folder / "run.log").write_text("first_segment_end_s = 0.005\n")
    with pytest.raises(MeasureError):
        envelope.levels(folder)


# SEQUENCER SHARE OF THE ACTIVE POWER

CASES = Path(__file__).resolve().parent / "cases"


def test_run_header_keeps_the_corner_and_makes_the_cells_absolute():
    header = envelope.run_header(CASES / "run_deck.sp").splitlines()
    assert header[0].endswith("cornerMOSlv.lib mos_ss")
    assert ".temp 0" in header and ".param vdd=1.08" in header
    assert header[-1] == f".include {CASES / 'cells.spice'}"
    assert not any("fs = 40m" in line or line.startswith("Vdd") for line in header)


@pytest.mark.parametrize("cut", [".include cells.spice", ".temp", ".lib"])
def test_run_header_of_a_deck_without_a_needed_line_fails(tmp_path, cut):
    lines = (CASES / "run_deck.sp").read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join(line for line in lines if not line.startswith(cut)))
    with pytest.raises(MeasureError):
        envelope.run_header(tmp_path / "run.sp")


def test_run_header_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        envelope.run_header(tmp_path / "run.sp")


def wake_folder(tmp_path, analog_uw):
    time = np.linspace(0, 10e-3, 10001)
    enable, tone_stop = 1e-3, 8e-3
    rise = np.where((time > enable) & (time < tone_stop), 5e-3 * (1 - np.exp(-(time - enable) / 0.3e-3)), 0.0)
    ready = np.where(time > enable + 2.5e-3, 1.2, 0.0)
    rows = "\n".join(f"{t:.9e} {r:.9e} {q:.9e}" for t, r, q in zip(time, rise, ready))
    (tmp_path / "wake.txt").write_text("time envelope ready\n" + rows + "\n")
    (tmp_path / "run.log").write_text(f"analog_uw = {analog_uw}\nenable_s = {enable}\ntone_stop_s = {tone_stop}\n"
                                      f"stop_s = 10e-3\nvdd_v = 1.2\n")
    return tmp_path


def test_active_power_adds_the_sequencer_to_the_analog_supply(tmp_path):
    folder = wake_folder(tmp_path, 0.38)
    values = envelope.wake(folder, sequencer=lambda folder, vdd: 100e-9)
    assert values["sequencer_uw"] == pytest.approx(0.12)
    assert values["active_uw"] == pytest.approx(0.50)
    assert values["ready_ms"] == pytest.approx(2.5, abs=2e-3)


def test_active_power_without_the_analog_figure_fails(tmp_path):
    folder = wake_folder(tmp_path, 0.38)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("analog_uw", "other_uw"))
    with pytest.raises(MeasureError):
        envelope.wake(folder, sequencer=lambda folder, vdd: 100e-9)


def test_active_power_is_left_out_when_the_sequencer_run_fails(tmp_path):
    def stopped(folder, vdd):
        raise MeasureError("timestep too small")

    values = envelope.wake(wake_folder(tmp_path, 0.38), sequencer=stopped)
    assert "active_uw" not in values and "sequencer_uw" not in values
    assert values["wake_ms"] > 0
