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

def segment_folder(tmp_path, name, rises, silent, segment=4e-3, ripple=None):
    """Silence to 5 ms, then one segment for each rise. ripple, where given, maps a segment's index to a
    waveform of time that is added over that segment."""
    first_end = 5e-3
    stop = first_end + len(rises) * segment
    time = np.linspace(0, stop, round(stop * 1e6) + 1)
    value = np.full_like(time, silent)

    # each level starts just after its boundary, as a settled envelope would
    for index, rise in enumerate(rises):
        value[time > first_end + index * segment + 20e-6] = silent + rise
    for index, wave in (ripple or {}).items():
        inside = (time > first_end + index * segment) & (time <= first_end + (index + 1) * segment)
        value[inside] += wave(time[inside])

    write_wrdata(tmp_path / name, time, envelope=value)
    (tmp_path / "run.log").write_text(f"first_segment_end_s = {first_end}\nsegment_s = {segment}\n"
                                      f"segment_count = {len(rises) + 1}\n")
    return tmp_path


def channel_folder(tmp_path, rises, silent=0.2e-3, ripple=None):
    return segment_folder(tmp_path, "channel.txt", rises, silent, ripple=ripple)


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


# RIPPLE AT FS/2

def sine(peak_to_peak, frequency=4e3):
    return lambda time: peak_to_peak / 2 * np.sin(2 * np.pi * frequency * time)


@pytest.mark.parametrize("peak_to_peak, samples", [(1.7e-3, 37), (3.4e-3, 145)])
def test_channel_ripple_of_a_known_sine(tmp_path, peak_to_peak, samples):
    # rms of a sine is its peak to peak over 2 sqrt(2): 6.01% of the rise needs 36.1 samples, 12.02% needs 144.5
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3], ripple={1: sine(peak_to_peak)})
    figures = envelope.channel(folder)
    assert figures["ripple_mv"] == pytest.approx(peak_to_peak * 1e3, rel=1e-3)
    assert figures["ripple_pct"] == pytest.approx(peak_to_peak / 10e-3 * 100, rel=1e-3)
    assert figures["samples_for_one_pct"] == samples
    assert figures["rise_half_mv"] == pytest.approx(10.0, rel=1e-3)


def test_channel_ripple_is_read_on_the_fs_2_segment_alone(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3], ripple={0: sine(1.7e-3), 2: sine(3e-3)})
    figures = envelope.channel(folder)
    assert figures["ripple_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["samples_for_one_pct"] == 1


@pytest.mark.parametrize("start, stop, seen", [(9e-3, 12e-3, False), (12e-3, 13e-3, True)])
def test_channel_ripple_takes_the_last_millisecond_of_the_segment(tmp_path, start, stop, seen):
    def burst(time):
        return np.where((time > start) & (time < stop), sine(2e-3)(time), 0.0)

    figures = envelope.channel(channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3], ripple={1: burst}))
    assert figures["ripple_pct"] == pytest.approx(20.0 if seen else 0.0, abs=0.05)


def test_ripple_samples_follow_the_rms_rather_than_the_peak_to_peak():
    # a square wave of 2.3 mV peak to peak has 1.15 mV rms, 11.5% of the rise, so 132.25 samples
    time = np.linspace(0, 1e-3, 100001)
    value = 10e-3 + np.where(np.sin(2 * np.pi * 4e3 * time) >= 0, 1.15e-3, -1.15e-3)
    figures = envelope.ripple(time, value, 0.0, 1e-3, 10e-3)
    assert figures["ripple_pct"] == pytest.approx(23.0, rel=1e-9)
    assert figures["samples_for_one_pct"] == 133


def test_channel_ripple_of_a_run_that_ends_inside_its_window_fails(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3], ripple={1: sine(1.7e-3)})
    lines = (folder / "channel.txt").read_text().splitlines()
    (folder / "channel.txt").write_text("\n".join(lines[:12500]) + "\n")
    with pytest.raises(MeasureError):
        envelope.channel(folder)


def test_channel_without_a_segment_length_fails(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3], ripple={1: sine(1.7e-3)})
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("segment_s = 0.004\n", ""))
    with pytest.raises(MeasureError):
        envelope.channel(folder)


# LEVEL SWEEP

IDEAL = {"up_hundred_twenty_eighth": 0.125e-3, "up_thirty_second": 0.5e-3, "up_eighth": 2e-3, "half": 8e-3,
         "down_eighth": 2e-3, "down_thirty_second": 0.5e-3, "down_hundred_twenty_eighth": 0.125e-3}


def levels_folder(tmp_path, rises=None, silent=0.2, **factors):
    """A level sweep whose rises are those of an ideal rectifier, each step's divided by its factor."""
    rises = rises or [IDEAL[name] / factors.get(name, 1.0) for name in IDEAL]
    return segment_folder(tmp_path, "levels.txt", rises, silent)


def test_levels_of_an_ideal_rectifier(tmp_path):
    figures = envelope.levels(levels_folder(tmp_path))
    for name in ("track_error_db", "track_error_up_db", "track_error_up_eighth_db", "track_error_down_eighth_db",
                 "track_error_up_thirty_second_db", "track_error_down_thirty_second_db"):
        assert figures[name] == pytest.approx(0.0, abs=0.01), name
    assert figures["rise_half_mv"] == pytest.approx(8.0, rel=1e-3)
    assert figures["silent_mv"] == pytest.approx(200.0, rel=1e-6)


def test_levels_name_each_step_by_its_order_and_level(tmp_path):
    factors = {"up_hundred_twenty_eighth": 2.0, "up_thirty_second": 1.25, "up_eighth": 0.8, "down_eighth": 1.5,
               "down_thirty_second": 0.5, "down_hundred_twenty_eighth": 4.0}
    figures = envelope.levels(levels_folder(tmp_path, **factors))
    assert figures["track_error_db"] == pytest.approx(20 * math.log10(4.0), abs=0.01)
    assert figures["track_error_up_db"] == pytest.approx(20 * math.log10(2.0), abs=0.01)
    for name in ("up_thirty_second", "up_eighth", "down_eighth", "down_thirty_second"):
        assert figures[f"track_error_{name}_db"] == pytest.approx(20 * math.log10(factors[name]), abs=0.01), name
    for name, rise in IDEAL.items():
        assert figures[f"rise_{name}_mv"] == pytest.approx(rise / factors.get(name, 1.0) * 1e3, rel=1e-3), name


@pytest.mark.parametrize("up, down", [(1.0, 2.0), (2.0, 1.0)])
def test_levels_tell_the_first_lowest_step_from_the_last(tmp_path, up, down):
    figures = envelope.levels(levels_folder(tmp_path, up_hundred_twenty_eighth=up, down_hundred_twenty_eighth=down))
    assert figures["track_error_up_db"] == pytest.approx(20 * math.log10(up), abs=0.01)
    assert figures["track_error_db"] == pytest.approx(20 * math.log10(down), abs=0.01)


@pytest.mark.parametrize("short, expected", [(2.0, 20 * math.log10(2)), (0.5, -20 * math.log10(2))])
def test_levels_catch_a_factor_of_two_at_the_lowest_level(tmp_path, short, expected):
    figures = envelope.levels(levels_folder(tmp_path, down_hundred_twenty_eighth=short))
    assert figures["track_error_db"] == pytest.approx(expected, abs=0.01)


def test_levels_run_of_the_former_downward_sweep_fails(tmp_path):
    with pytest.raises(MeasureError):
        envelope.levels(levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.125e-3]))


def test_levels_with_a_falling_envelope_fail(tmp_path):
    with pytest.raises(MeasureError):
        envelope.levels(levels_folder(tmp_path, [-rise for rise in IDEAL.values()]))


@pytest.mark.parametrize("step", ["up_hundred_twenty_eighth", "down_hundred_twenty_eighth"])
def test_levels_dead_at_either_lowest_step_fail(tmp_path, step):
    with pytest.raises(MeasureError):
        envelope.levels(levels_folder(tmp_path, **{step: math.inf}))


def test_levels_without_a_waveform_fail(tmp_path):
    (tmp_path / "run.log").write_text("first_segment_end_s = 0.005\nsegment_s = 0.004\nsegment_count = 8\n")
    with pytest.raises(MeasureError):
        envelope.levels(tmp_path)


def test_levels_with_a_garbled_waveform_fail(tmp_path):
    folder = levels_folder(tmp_path)
    (folder / "levels.txt").write_text("time envelope\n0 0.2\n0.001 nope\n")
    with pytest.raises(MeasureError):
        envelope.levels(folder)


def test_levels_with_a_short_waveform_fail(tmp_path):
    folder = levels_folder(tmp_path)
    lines = (folder / "levels.txt").read_text().splitlines()
    (folder / "levels.txt").write_text("\n".join(lines[:30000]) + "\n")
    with pytest.raises(MeasureError):
        envelope.levels(folder)


@pytest.mark.parametrize("line", ["segment_s = 0.004", "segment_count = 8"])
def test_levels_with_a_missing_log_line_fail(tmp_path, line):
    folder = levels_folder(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace(line + "\n", ""))
    with pytest.raises(MeasureError):
        envelope.levels(folder)


def test_levels_with_a_garbled_segment_count_fail(tmp_path):
    folder = levels_folder(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("segment_count = 8", "segment_count = 8x"))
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
