import math
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError


def write_wrdata(path, time, **columns):
    names = ["time", *columns]
    rows = np.column_stack([time, *columns.values()])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# WAVEFORM FILES

def test_wrdata_reads_named_columns(tmp_path):
    write_wrdata(tmp_path / "w.txt", np.array([0.0, 1.0]), envelope=np.array([2.0, 3.0]))
    time, columns = measure.read_wrdata(tmp_path / "w.txt", ["envelope"])
    assert list(time) == [0.0, 1.0] and list(columns["envelope"]) == [2.0, 3.0]


def test_wrdata_keeps_the_later_of_a_repeated_time(tmp_path):
    write_wrdata(tmp_path / "w.txt", np.array([0.0, 1.0, 1.0, 2.0]), envelope=np.array([2.0, 3.0, 4.0, 5.0]))
    time, columns = measure.read_wrdata(tmp_path / "w.txt", ["envelope"])
    assert list(time) == [0.0, 1.0, 2.0] and list(columns["envelope"]) == [2.0, 4.0, 5.0]


def test_wrdata_with_time_running_backwards_fails(tmp_path):
    write_wrdata(tmp_path / "w.txt", np.array([0.0, 2.0, 1.0]), envelope=np.array([2.0, 3.0, 4.0]))
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "w.txt", ["envelope"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "none.txt", ["envelope"])


def test_wrdata_garbled_fails(tmp_path):
    (tmp_path / "w.txt").write_text("time envelope\n0 1\n1 x\n")
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "w.txt", ["envelope"])


def test_wrdata_missing_column_fails(tmp_path):
    write_wrdata(tmp_path / "w.txt", np.array([0.0, 1.0]), other=np.array([2.0, 3.0]))
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "w.txt", ["envelope"])


# WINDOWS

def test_window_mean_of_a_ramp():
    time = np.array([0.0, 0.3, 1.0])
    assert measure.window_mean(time, time, 0.2, 0.6) == pytest.approx(0.4)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        measure.window_mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 1.5)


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
    wake = measure.wake_time(time, rise, 1e-3, 8e-3, 9e-3)
    assert wake == pytest.approx(expected_wake(tau), abs=1e-9)


def test_wake_time_doubles_with_the_time_constant():
    short = measure.wake_time(*exponential_rise(0.3e-3), 1e-3, 8e-3, 9e-3)
    long = measure.wake_time(*exponential_rise(0.6e-3), 1e-3, 8e-3, 9e-3)
    assert 1.6 < long / short < 2.4


def test_wake_time_with_the_tone_off_fails():
    time = np.linspace(0, 9e-3, 9001)
    with pytest.raises(MeasureError):
        measure.wake_time(time, 1e-6 * np.sin(2 * np.pi * 2e3 * time), 1e-3, 8e-3, 9e-3)


def test_wake_time_of_a_falling_envelope_fails():
    time, rise = exponential_rise(0.3e-3)
    with pytest.raises(MeasureError):
        measure.wake_time(time, -rise, 1e-3, 8e-3, 9e-3)


def test_wake_time_of_an_envelope_still_rising_fails():
    time, rise = exponential_rise(20e-3)
    with pytest.raises(MeasureError):
        measure.wake_time(time, rise, 1e-3, 8e-3, 9e-3)


def test_settle_time_of_a_decay():
    time = np.linspace(0, 5e-3, 50001)
    value = 1.0 + 0.5 * np.exp(-time / 0.5e-3)
    settle, final = measure.settle_time(time, value, 0.0, 4e-3, 5e-3, 0.05)
    assert settle == pytest.approx(0.5e-3 * math.log(10), rel=1e-2)
    assert final == pytest.approx(1.0, abs=1e-3)


def test_settle_time_ignores_what_follows_its_span():
    time = np.linspace(0, 5e-3, 50001)
    value = 1.0 + 0.5 * np.exp(-time / 0.5e-3) + 2.0 * (time > 4.5e-3)
    settle, _ = measure.settle_time(time, value, 0.0, 3.5e-3, 4e-3, 0.05)
    assert settle == pytest.approx(0.5e-3 * math.log(10), rel=1e-2)


def test_settle_time_still_moving_at_the_end_fails():
    time = np.linspace(0, 5e-3, 50001)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time * 1e3, 0.0, 4e-3, 5e-3, 0.05)


def test_running_mean_of_a_short_spike():
    time = np.linspace(0, 1e-3, 100001)
    value = np.ones_like(time)
    value[50000] = 1e4
    mean = measure.running_mean(time, value, 30e-6)
    assert mean[40000] == pytest.approx(1.0)
    assert np.max(mean) == pytest.approx(1.0 + (1e4 - 1) * 10e-9 / 30e-6, rel=1e-3)


def test_running_mean_of_a_step_lags_by_its_span():
    time = np.linspace(0, 1e-3, 100001)
    value = 2.0 * (time >= 0.5e-3) - 1.0
    mean = measure.running_mean(time, value, 0.1e-3)
    assert mean[np.searchsorted(time, 0.55e-3)] == pytest.approx(0.0, abs=1e-3)
    assert mean[np.searchsorted(time, 0.45e-3)] == pytest.approx(-1.0)
    assert mean[np.searchsorted(time, 0.65e-3)] == pytest.approx(1.0)


def test_running_mean_over_no_span_fails():
    with pytest.raises(MeasureError):
        measure.running_mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.0)


# SPECTRA

@pytest.mark.parametrize("third", [0.01, 0.02])
def test_thd_of_a_known_third_harmonic(third):
    frequency = 2e3
    time = np.linspace(0, 3e-3, 30001)
    value = 0.05 * np.sin(2 * np.pi * frequency * time) + third * 0.05 * np.sin(6 * np.pi * frequency * time + 0.3)
    amplitudes = measure.harmonics(time, value, frequency, 1e-3, 4)
    assert amplitudes[0] == pytest.approx(0.05, rel=1e-3)
    assert measure.thd(amplitudes) == pytest.approx(third, rel=1e-2)


def test_level_at_in_either_order():
    inputs = np.array([0.01, 0.02, 0.03, 0.05, 0.07])
    distortions = 0.01 * (inputs / 0.04) ** 2
    level, reached = measure.level_at(inputs, distortions)
    assert reached and level == pytest.approx(0.04, rel=1e-6)
    level, reached = measure.level_at(inputs[::-1], distortions[::-1])
    assert reached and level == pytest.approx(0.04, rel=1e-6)


def test_level_never_reached_is_a_bound():
    level, reached = measure.level_at([0.01, 0.1], [0.001, 0.005])
    assert not reached and level == 0.1


def test_level_above_target_at_once_fails():
    with pytest.raises(MeasureError):
        measure.level_at([0.01, 0.1], [0.02, 0.05])


# BENCHES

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
    figures = measure.channel(channel_folder(tmp_path, [1e-3, 10e-3, low, high]))
    assert figures["track_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["select_db"] == pytest.approx(20 * math.log10(10 / 2), abs=0.01)


def test_channel_with_swapped_segments_fails_its_rise(tmp_path):
    figures = measure.channel(channel_folder(tmp_path, [10e-3, 1e-3, 2e-3, 1e-3]))
    assert figures["track_db"] == pytest.approx(-20.0, abs=0.1)


def test_channel_without_a_rise_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.channel(channel_folder(tmp_path, [0.0, 0.0, 0.0, 0.0]))


def test_channel_with_a_garbled_log_fails(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3])
    (folder / "run.log").write_text("segment_s = 0.004\nfirst_segment_end_s = five\n")
    with pytest.raises(MeasureError):
        measure.channel(folder)


def test_channel_without_off_band_segments_gives_no_selectivity(tmp_path):
    figures = measure.channel(channel_folder(tmp_path, [1e-3, 10e-3]))
    assert figures["track_db"] == pytest.approx(20.0, abs=0.01)
    assert "select_db" not in figures


def test_channel_with_an_unknown_segment_count_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.channel(channel_folder(tmp_path, [1e-3, 10e-3, 2e-3]))


def test_channel_baseline_ratio_of_a_known_offset(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3])
    assert measure.channel(folder)["baseline_ratio"] == pytest.approx(0.02, rel=1e-3)


def test_channel_baseline_ratio_takes_a_negative_offset_by_size(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3], silent=-1e-3)
    figures = measure.channel(folder)
    assert figures["baseline_ratio"] == pytest.approx(0.1, rel=1e-3)
    assert figures["silent_mv"] == pytest.approx(-1.0, rel=1e-3)


def test_channel_baseline_ratio_without_a_waveform_fails(tmp_path):
    folder = channel_folder(tmp_path, [1e-3, 10e-3, 2e-3, 1e-3])
    (folder / "channel.txt").unlink()
    with pytest.raises(MeasureError):
        measure.channel(folder)


# LEVEL SWEEP

def levels_folder(tmp_path, rises, silent=0.2):
    return segment_folder(tmp_path, "levels.txt", rises, silent)


def test_levels_of_an_ideal_rectifier(tmp_path):
    figures = measure.levels(levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.125e-3]))
    assert figures["track_error_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["track_error_eighth_db"] == pytest.approx(0.0, abs=0.01)
    assert figures["rise_half_mv"] == pytest.approx(8.0, rel=1e-3)


@pytest.mark.parametrize("short, expected", [(2.0, 20 * math.log10(2)), (0.5, -20 * math.log10(2))])
def test_levels_catch_a_factor_of_two_at_the_lowest_level(tmp_path, short, expected):
    figures = measure.levels(levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.125e-3 / short]))
    assert figures["track_error_db"] == pytest.approx(expected, abs=0.01)


def test_levels_in_swapped_order_give_a_large_error(tmp_path):
    figures = measure.levels(levels_folder(tmp_path, [0.125e-3, 0.5e-3, 2e-3, 8e-3]))
    assert figures["track_error_db"] == pytest.approx(-20 * math.log10(64) * 2, abs=0.01)


def test_levels_with_a_falling_envelope_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.levels(levels_folder(tmp_path, [-8e-3, -2e-3, -0.5e-3, -0.125e-3]))


def test_levels_dead_at_the_lowest_level_fail(tmp_path):
    with pytest.raises(MeasureError):
        measure.levels(levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.0]))


def test_levels_without_a_waveform_fail(tmp_path):
    (tmp_path / "run.log").write_text("first_segment_end_s = 0.005\nsegment_s = 0.004\n")
    with pytest.raises(MeasureError):
        measure.levels(tmp_path)


def test_levels_with_a_garbled_waveform_fail(tmp_path):
    folder = levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.125e-3])
    (folder / "levels.txt").write_text("time envelope\n0 0.2\n0.001 nope\n")
    with pytest.raises(MeasureError):
        measure.levels(folder)


def test_levels_with_a_missing_segment_length_fail(tmp_path):
    folder = levels_folder(tmp_path, [8e-3, 2e-3, 0.5e-3, 0.125e-3])
    (folder / "run.log").write_text("first_segment_end_s = 0.005\n")
    with pytest.raises(MeasureError):
        measure.levels(folder)


# SEQUENCER SHARE OF THE ACTIVE POWER

CASES = Path(__file__).resolve().parent / "cases"


def test_run_header_keeps_the_corner_and_makes_the_cells_absolute():
    header = measure.run_header(CASES / "run_deck.sp").splitlines()
    assert header[0].endswith("cornerMOSlv.lib mos_ss")
    assert ".temp 0" in header and ".param vdd=1.08" in header
    assert header[-1] == f".include {CASES / 'cells.spice'}"
    assert not any("fs = 40m" in line or line.startswith("Vdd") for line in header)


@pytest.mark.parametrize("cut", [".include cells.spice", ".temp", ".lib"])
def test_run_header_of_a_deck_without_a_needed_line_fails(tmp_path, cut):
    lines = (CASES / "run_deck.sp").read_text().splitlines()
    (tmp_path / "run.sp").write_text("\n".join(line for line in lines if not line.startswith(cut)))
    with pytest.raises(MeasureError):
        measure.run_header(tmp_path / "run.sp")


def test_run_header_of_a_missing_deck_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.run_header(tmp_path / "run.sp")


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
    values = measure.wake(folder, sequencer=lambda folder, vdd: 100e-9)
    assert values["sequencer_uw"] == pytest.approx(0.12)
    assert values["active_uw"] == pytest.approx(0.50)
    assert values["ready_ms"] == pytest.approx(2.5, abs=2e-3)


def test_active_power_without_the_analog_figure_fails(tmp_path):
    folder = wake_folder(tmp_path, 0.38)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("analog_uw", "other_uw"))
    with pytest.raises(MeasureError):
        measure.wake(folder, sequencer=lambda folder, vdd: 100e-9)


# EFFECTIVE m

def diffusor_curve(m, kappa=0.7, offset=0.0, vt=0.025852):
    vdm = np.linspace(-60e-3, 60e-3, 241)
    return vdm, 97e-9 * measure.diffusor_gm_shape(vdm - offset, kappa, m, vt), vt


@pytest.mark.parametrize("m", [0.25, 0.5, 1.0])
def test_effective_m_of_a_known_curve(m):
    vdm, gm, vt = diffusor_curve(m)
    fit = measure.fit_effective_m(vdm, gm, vt)
    assert fit["effective_m"] == pytest.approx(m, rel=0.01)
    assert fit["fit_kappa"] == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_effective_m_finds_the_sign_of_the_offset(offset):
    vdm, gm, vt = diffusor_curve(0.5, offset=offset)
    fit = measure.fit_effective_m(vdm, gm, vt)
    assert fit["fit_offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert fit["effective_m"] == pytest.approx(0.5, rel=0.01)


def test_effective_m_of_a_curve_unlike_equation_4_fails():
    vdm = np.linspace(-60e-3, 60e-3, 241)
    with pytest.raises(MeasureError):
        measure.fit_effective_m(vdm, 97e-9 * (1 + 8 * vdm), 0.025852)


def test_effective_m_of_a_garbled_curve_fails():
    vdm, gm, vt = diffusor_curve(0.5)
    gm[100] = np.nan
    with pytest.raises(MeasureError):
        measure.fit_effective_m(vdm, gm, vt)


def test_effective_m_reads_the_bench_file(tmp_path, monkeypatch):
    vdm, gm, vt = diffusor_curve(0.5, vt=8.617333e-5 * 300.15)
    rows = "\n".join(f"{v:.10e} {g:.10e}" for v, g in zip(vdm, gm))
    (tmp_path / "gm_linear.txt").write_text("sweep_input sweep_gm\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert measure.gm_linear(tmp_path)["effective_m"] == pytest.approx(0.5, rel=0.01)
    (tmp_path / "gm_linear.txt").write_text("sweep_input\n" + "\n".join(f"{v:.10e}" for v in vdm) + "\n")
    with pytest.raises(MeasureError):
        measure.gm_linear(tmp_path)


def test_active_power_is_left_out_when_the_sequencer_run_fails(tmp_path):
    def stopped(folder, vdd):
        raise MeasureError("timestep too small")

    values = measure.wake(wake_folder(tmp_path, 0.38), sequencer=stopped)
    assert "active_uw" not in values and "sequencer_uw" not in values
    assert values["wake_ms"] > 0


# SAMPLER

SAMPLE_STARTS = [3e-3, 4e-3, 5e-3, 6e-3, 7e-3]


def sampler_folder(tmp_path, silent=1e-3, rise=10e-3, held_rise=10e-3, offset=0.0, dips=None, ready_at=2.6e-3,
                   continuous_ready_at=2.6e-3):
    """A sampled run and its continuous counterpart: samples at 3 to 7 ms, 10 us windows, the tone from
    4.1 ms, so 3 and 4 ms are silent and 6 and 7 ms count in the rise. dips maps a signal to its dip at
    each window."""
    time = np.round(np.arange(0, 7.2e-3, 1e-6), 12)
    step = np.clip((time - 4.1e-3) / 0.8e-3, 0, 1)
    direct = silent + rise * step
    held = silent + offset + held_rise * step
    levels = {"vdda": np.full_like(time, 1.2), "ncas": np.full_like(time, 0.32)}
    for name, sizes in (dips or {}).items():
        for start, size in zip(SAMPLE_STARTS, sizes):
            levels[name][(time >= start + 2e-6) & (time <= start + 4e-6)] -= size
    write_wrdata(tmp_path / "sampler.txt", time, held=held, vdda=levels["vdda"], ncas=levels["ncas"],
                 ready=np.where(time > ready_at, 1.2, 0.0))
    (tmp_path / "run.log").write_text("first_sample_s = 0.003\nsample_period_s = 0.001\nsample_count = 5\n"
                                      "window_s = 1e-05\ntone_start_s = 0.0041\nvdd_v = 1.2\n")
    continuous = tmp_path / "continuous.txt"
    write_wrdata(continuous, time, direct=direct, ready=np.where(time > continuous_ready_at, 1.2, 0.0))
    return tmp_path, lambda folder: continuous


def test_sampler_of_a_known_gain_error(tmp_path):
    folder, continuous = sampler_folder(tmp_path, held_rise=10.2e-3)
    values = measure.sampler(folder, continuous=continuous)
    assert values["continuous_rise_mv"] == pytest.approx(10.0, rel=1e-6)
    assert values["sampled_rise_mv"] == pytest.approx(10.2, rel=1e-6)
    assert values["rise_error_pct"] == pytest.approx(2.0, abs=1e-4)


def test_sampler_takes_a_low_sampled_rise_as_negative(tmp_path):
    folder, continuous = sampler_folder(tmp_path, held_rise=9.5e-3)
    assert measure.sampler(folder, continuous=continuous)["rise_error_pct"] == pytest.approx(-5.0, abs=1e-4)


def test_sampler_rise_is_blind_to_a_common_offset(tmp_path):
    folder, continuous = sampler_folder(tmp_path, offset=3e-3)
    values = measure.sampler(folder, continuous=continuous)
    assert values["rise_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["held_error_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("sizes", [[0, 5e-3, 0, 3e-3, 0], [0, 3e-3, 0, 5e-3, 0]])
def test_sampler_takes_the_largest_dip(tmp_path, sizes):
    folder, continuous = sampler_folder(tmp_path, dips={"vdda": sizes, "ncas": [size / 5 for size in sizes]})
    values = measure.sampler(folder, continuous=continuous)
    assert values["vdda_dip_mv"] == pytest.approx(5.0, rel=1e-6)
    assert values["ncas_dip_mv"] == pytest.approx(1.0, rel=1e-6)


def test_sampler_tells_a_rise_from_a_dip(tmp_path):
    folder, continuous = sampler_folder(tmp_path, dips={"ncas": [-2e-3, 0, 0, 0, 0]})
    values = measure.sampler(folder, continuous=continuous)
    assert values["ncas_dip_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["ncas_peak_mv"] == pytest.approx(2.0, rel=1e-6)


def test_sampler_before_ready_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path, ready_at=3.5e-3)
    with pytest.raises(MeasureError):
        measure.sampler(folder, continuous=continuous)


def test_sampler_with_a_continuous_run_never_ready_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path, continuous_ready_at=8e-3)
    with pytest.raises(MeasureError):
        measure.sampler(folder, continuous=continuous)


def test_sampler_without_a_continuous_rise_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path, rise=0.0)
    with pytest.raises(MeasureError):
        measure.sampler(folder, continuous=continuous)


def test_sampler_without_a_waveform_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path)
    (folder / "sampler.txt").unlink()
    with pytest.raises(MeasureError):
        measure.sampler(folder, continuous=continuous)


def test_sampler_with_a_garbled_log_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("window_s = 1e-05", "window_s = ten"))
    with pytest.raises(MeasureError):
        measure.sampler(folder, continuous=continuous)


def test_sampler_with_a_garbled_continuous_run_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path)
    continuous(folder).write_text("time direct\n0 1\n1 x\n")
    with pytest.raises(MeasureError):
        measure.sampler(folder, continuous=continuous)


def test_sampler_without_settled_tone_samples_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("tone_start_s = 0.0041", "tone_start_s = 0.0061"))
    with pytest.raises(MeasureError):
        measure.sampler(folder, continuous=continuous)


def test_continuous_run_of_a_deck_without_the_switch_parameter_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param continuous = 1\n.end\n")
    with pytest.raises(MeasureError):
        measure.continuous_run(tmp_path)

# STARTUP: READY AND BOOST

PERIOD = 1 / 32768


def test_first_high_interpolates_the_crossing():
    time = np.linspace(0, 1e-3, 11)
    assert measure.first_high(time, time * 1.2e3, 0.6, 0.0, 1e-3) == pytest.approx(0.5e-3)


def test_first_high_already_above_at_the_start():
    time = np.linspace(0, 1e-3, 11)
    assert measure.first_high(time, np.full(11, 1.2), 0.6, 0.2e-3, 1e-3) == pytest.approx(0.2e-3)


def test_first_high_that_never_comes_fails():
    time = np.linspace(0, 1e-3, 11)
    with pytest.raises(MeasureError):
        measure.first_high(time, np.full(11, 0.5), 0.6, 0.0, 1e-3)


def test_final_rise_skips_an_early_high_stretch():
    time = np.linspace(0, 3e-3, 30001)
    ready = np.where((time < 1e-6) | (time > 2.6e-3), 1.2, 0.0)
    rise, early = measure.final_rise(time, ready, 0.6, 0.0, 3e-3)
    assert rise == pytest.approx(2.6e-3, abs=0.2e-6)
    assert early == pytest.approx(1e-6, abs=0.2e-6)


def test_final_rise_of_a_waveform_high_all_along():
    time = np.linspace(0, 3e-3, 301)
    assert measure.final_rise(time, np.full(301, 1.2), 0.6, 0.0, 3e-3) == (0.0, 0.0)


def test_final_rise_of_a_waveform_that_falls_again_fails():
    time = np.linspace(0, 3e-3, 301)
    with pytest.raises(MeasureError):
        measure.final_rise(time, np.where((time > 1e-3) & (time < 2e-3), 1.2, 0.0), 0.6, 0.0, 3e-3)


def test_first_pulse_of_two_periods():
    time = np.linspace(0, 1e-3, 100001)
    boost = np.where((time > 0.1e-3) & (time < 0.1e-3 + 2 * PERIOD), 1.2, 0.0)
    assert measure.first_pulse(time, boost, 0.6, 0.0, 1e-3) / PERIOD == pytest.approx(2.0, abs=0.01)


def test_first_pulse_that_does_not_end_fails():
    time = np.linspace(0, 1e-3, 1001)
    with pytest.raises(MeasureError):
        measure.first_pulse(time, np.where(time > 0.5e-3, 1.2, 0.0), 0.6, 0.0, 1e-3)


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
    for start in boost_at:
        boost = np.where((time > start) & (time < start + 2 * PERIOD), 1.2, boost)
    write_wrdata(tmp_path / "startup.txt", time, nbias=nbias, pbias=pbias, supply=supply, ready=ready, boost=boost)
    (tmp_path / "run.log").write_text(f"sleep_start_s = {sleep}\nenable_s = {enable}\nstop_s = {stop}\nvdd_v = 1.2\n")
    return tmp_path


def test_startup_ready_and_boost_after_the_ramp_and_after_enable(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    values = measure.startup(startup_folder(tmp_path))
    assert values["ready_ms_from_ramp"] == pytest.approx(2.6, abs=1e-3)
    assert values["early_ready_us"] == 0.0
    assert values["ready_ms_from_enable"] == pytest.approx(2.55, abs=1e-3)
    assert values["ramp_boost_cycles"] == pytest.approx(2.0, abs=0.01)
    assert values["enable_boost_cycles"] == pytest.approx(2.0, abs=0.01)


def test_startup_that_stops_at_sleep_reads_the_ramp_alone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    values = measure.startup(startup_folder(tmp_path, ready_at=(2.7e-3, 6.55e-3), stop=3e-3))
    assert values["ready_ms_from_ramp"] == pytest.approx(2.7, abs=1e-3)
    assert values["ramp_boost_cycles"] == pytest.approx(2.0, abs=0.01)
    assert "ready_ms_from_enable" not in values and "enable_boost_cycles" not in values


def test_startup_that_stops_while_asleep_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        measure.startup(startup_folder(tmp_path, stop=3.5e-3))


def test_startup_with_the_latch_set_reads_ready_at_once(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    values = measure.startup(startup_folder(tmp_path, boost_at=(4.07e-3,), latch_set=True))
    assert values["ready_ms_from_ramp"] == 0.0 and values["early_ready_us"] == 0.0
    assert "ramp_boost_cycles" not in values and "no ramp_boost_cycles" in capsys.readouterr().out
    assert values["enable_boost_cycles"] == pytest.approx(2.0, abs=0.01)


@pytest.mark.parametrize("nbias_tau, pbias_tau", [(0.1e-3, 0.2e-3), (0.2e-3, 0.1e-3)])
def test_startup_settle_takes_the_slower_line_in_either_order(tmp_path, monkeypatch, nbias_tau, pbias_tau):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    band = measure.thermal_voltage() / measure.KAPPA * math.log(1.05)
    expected = max(nbias_tau * math.log(0.3 / band), pbias_tau * math.log(0.4 / band))
    settle = measure.startup(startup_folder(tmp_path, nbias_tau=nbias_tau, pbias_tau=pbias_tau))["settle_ms"]
    assert settle == pytest.approx(expected * 1e3, rel=0.01)


def test_startup_without_ready_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    folder = startup_folder(tmp_path)
    text = (folder / "startup.txt").read_text().splitlines()
    (folder / "startup.txt").write_text("\n".join([text[0].replace("ready", "other")] + text[1:]) + "\n")
    with pytest.raises(MeasureError):
        measure.startup(folder)


def test_startup_with_a_garbled_log_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    folder = startup_folder(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("vdd_v = 1.2", "vdd_v = x"))
    with pytest.raises(MeasureError):
        measure.startup(folder)


def seq_start_folder(tmp_path, ready_at=2.52e-3, early=0.0):
    time = np.linspace(0, 3e-3, 30001)
    ready = np.where((time < early) | (time > ready_at), 1.2, 0.0)
    boost = np.where((time > 0.1e-3) & (time < 0.1e-3 + 2 * PERIOD), 1.2, 0.0)
    write_wrdata(tmp_path / "seq_start.txt", time, ready=ready, boost=boost)
    (tmp_path / "run.log").write_text("stop_s = 0.003\nvdd_v = 1.2\n")
    return tmp_path


def test_seq_start_reads_ready_after_the_power_on_clear(tmp_path):
    values = measure.seq_start(seq_start_folder(tmp_path, early=2e-6))
    assert values["ready_ms_from_start"] == pytest.approx(2.52, abs=1e-3)
    assert values["early_ready_us"] == pytest.approx(2.0, abs=0.2)
    assert values["boost_cycles"] == pytest.approx(2.0, abs=0.01)


def test_seq_start_with_a_latch_that_stays_set(tmp_path):
    values = measure.seq_start(seq_start_folder(tmp_path, ready_at=-1.0))
    assert values["ready_ms_from_start"] == 0.0


def test_seq_start_without_a_waveform_fails(tmp_path):
    folder = seq_start_folder(tmp_path)
    (folder / "seq_start.txt").unlink()
    with pytest.raises(MeasureError):
        measure.seq_start(folder)


def test_seq_start_with_a_garbled_waveform_fails(tmp_path):
    folder = seq_start_folder(tmp_path)
    lines = (folder / "seq_start.txt").read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    (folder / "seq_start.txt").write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure.seq_start(folder)


def test_continuous_run_without_the_sequencer_module_fails(tmp_path):
    (tmp_path / "run.sp").write_text('sampler\n.param continuous = 0\n'
                                     '.model sequencer d_cosim simulation="ivlng" sim_args=["./cosim1"]\n.end\n')
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(MeasureError):
        measure.continuous_run(tmp_path)


def test_spice_error_takes_a_sequencer_that_did_not_load():
    assert measure.SPICE_ERROR.search("Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.")
    assert measure.SPICE_ERROR.search("/work/ci/cosim1: Unable to open input file.")
    assert not measure.SPICE_ERROR.search("Note: Dynamic gmin stepping completed\nsampled_rise_mv = 10.7\n")
