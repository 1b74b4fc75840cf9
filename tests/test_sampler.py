import numpy as np
import pytest

import sampler
from waveform import MeasureError
from wrdata import write_wrdata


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
    values = sampler.sampler(folder, continuous=continuous)
    assert values["continuous_rise_mv"] == pytest.approx(10.0, rel=1e-6)
    assert values["sampled_rise_mv"] == pytest.approx(10.2, rel=1e-6)
    assert values["rise_error_pct"] == pytest.approx(2.0, abs=1e-4)


def test_sampler_takes_a_low_sampled_rise_as_negative(tmp_path):
    folder, continuous = sampler_folder(tmp_path, held_rise=9.5e-3)
    assert sampler.sampler(folder, continuous=continuous)["rise_error_pct"] == pytest.approx(-5.0, abs=1e-4)


def test_sampler_rise_is_blind_to_a_common_offset(tmp_path):
    folder, continuous = sampler_folder(tmp_path, offset=3e-3)
    values = sampler.sampler(folder, continuous=continuous)
    assert values["rise_error_pct"] == pytest.approx(0.0, abs=1e-6)
    assert values["held_error_mv"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("sizes", [[0, 5e-3, 0, 3e-3, 0], [0, 3e-3, 0, 5e-3, 0]])
def test_sampler_takes_the_largest_dip(tmp_path, sizes):
    folder, continuous = sampler_folder(tmp_path, dips={"vdda": sizes, "ncas": [size / 5 for size in sizes]})
    values = sampler.sampler(folder, continuous=continuous)
    assert values["vdda_dip_mv"] == pytest.approx(5.0, rel=1e-6)
    assert values["ncas_dip_mv"] == pytest.approx(1.0, rel=1e-6)


def test_sampler_tells_a_rise_from_a_dip(tmp_path):
    folder, continuous = sampler_folder(tmp_path, dips={"ncas": [-2e-3, 0, 0, 0, 0]})
    values = sampler.sampler(folder, continuous=continuous)
    assert values["ncas_dip_mv"] == pytest.approx(0.0, abs=1e-9)
    assert values["ncas_peak_mv"] == pytest.approx(2.0, rel=1e-6)


def test_sampler_before_ready_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path, ready_at=3.5e-3)
    with pytest.raises(MeasureError):
        sampler.sampler(folder, continuous=continuous)


def test_sampler_with_a_continuous_run_never_ready_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path, continuous_ready_at=8e-3)
    with pytest.raises(MeasureError):
        sampler.sampler(folder, continuous=continuous)


def test_sampler_without_a_continuous_rise_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path, rise=0.0)
    with pytest.raises(MeasureError):
        sampler.sampler(folder, continuous=continuous)


def test_sampler_without_a_waveform_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path)
    (folder / "sampler.txt").unlink()
    with pytest.raises(MeasureError):
        sampler.sampler(folder, continuous=continuous)


def test_sampler_with_a_garbled_log_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("window_s = 1e-05", "window_s = ten"))
    with pytest.raises(MeasureError):
        sampler.sampler(folder, continuous=continuous)


def test_sampler_with_a_garbled_continuous_run_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path)
    continuous(folder).write_text("time direct\n0 1\n1 x\n")
    with pytest.raises(MeasureError):
        sampler.sampler(folder, continuous=continuous)


def test_sampler_without_settled_tone_samples_fails(tmp_path):
    folder, continuous = sampler_folder(tmp_path)
    (folder / "run.log").write_text((folder / "run.log").read_text().replace("tone_start_s = 0.0041", "tone_start_s = 0.0061"))
    with pytest.raises(MeasureError):
        sampler.sampler(folder, continuous=continuous)


def test_continuous_run_of_a_deck_without_the_switch_parameter_fails(tmp_path):
    (tmp_path / "run.sp").write_text("title\n.param continuous = 1\n.end\n")
    with pytest.raises(MeasureError):
        sampler.continuous_run(tmp_path)


def test_continuous_run_without_the_sequencer_module_fails(tmp_path):
    (tmp_path / "run.sp").write_text('sampler\n.param continuous = 0\n'
                                     '.model sequencer d_cosim simulation="ivlng" sim_args=["./cosim1"]\n.end\n')
    (tmp_path / "cells.spice").write_text("* cells\n")
    with pytest.raises(MeasureError):
        sampler.continuous_run(tmp_path)


def test_spice_error_takes_a_sequencer_that_did_not_load():
    assert sampler.SPICE_ERROR.search("Message: Warning: mismatched XSPICE/co-simulator input counts: 3/0.")
    assert sampler.SPICE_ERROR.search("/work/ci/cosim1: Unable to open input file.")
    assert not sampler.SPICE_ERROR.search("Note: Dynamic gmin stepping completed\nsampled_rise_mv = 10.7\n")


# ONE SAMPLE'S ENVELOPE DYNAMIC RANGE

def sample_range_folder(tmp_path, amplitudes=(0.03, 0.045, 0.06, 0.075), noise_uv=100.0, silent_mv=1.5,
                        gain=1.0, log=None):
    """Tone runs whose bp carries a third harmonic of (amplitude / 60 mV)^2 percent, so that bp reaches 1% THD
    at 60 mV, and whose env - env_ref rises by gain times the amplitude above the silent level."""
    frequency = 2e3
    time = np.round(np.arange(4.9e-3, 7e-3 + 1e-9, 1 / (256 * frequency)), 12)
    for amplitude in amplitudes:
        source = amplitude * np.sin(2 * np.pi * frequency * time)
        third = 0.01 * (amplitude / 0.06) ** 2
        bp = 0.8 * (source + third * amplitude * np.sin(6 * np.pi * frequency * time))
        out = silent_mv * 1e-3 + gain * amplitude + 1e-3 * np.sin(4 * np.pi * frequency * time)
        write_wrdata(tmp_path / f"rise_{amplitude * 1e3:g}m", time, source=source, bp=bp, out=out)
    (tmp_path / "run.log").write_text(log if log is not None else
                                      f"silent_mv = {silent_mv}\nop_silent_mv = {silent_mv + 0.2}\nnoise_uv = {noise_uv}\n"
                                      "tone_hz = 2000\n")
    return tmp_path


def test_sample_range_of_a_known_rise_and_noise(tmp_path):
    values = sampler.sample_range(sample_range_folder(tmp_path, noise_uv=60.0))
    assert values["thd1_mv"] == pytest.approx(60.0, rel=2e-3)
    assert values["rise_mv"] == pytest.approx(60.0, rel=2e-3)
    assert values["dr_db"] == pytest.approx(60.0, abs=0.02)
    assert values["silent_mv"] == pytest.approx(1.5)


def test_sample_range_takes_the_rise_above_the_silent_level(tmp_path):
    values = sampler.sample_range(sample_range_folder(tmp_path, silent_mv=-4.0, gain=0.5))
    assert values["rise_mv"] == pytest.approx(30.0, rel=2e-3)
    assert values["dr_db"] == pytest.approx(20 * np.log10(30e-3 / 100e-6), abs=0.02)


def test_sample_range_at_a_false_operating_point_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler.sample_range(sample_range_folder(tmp_path, log="silent_mv = 1\nop_silent_mv = 15\nnoise_uv = 100\n"
                                                               "tone_hz = 2000\n"))


def test_sample_range_unbracketed_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler.sample_range(sample_range_folder(tmp_path, amplitudes=(0.02, 0.04)))


def test_sample_range_with_one_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler.sample_range(sample_range_folder(tmp_path, amplitudes=(0.07,)))


def test_sample_range_without_noise_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler.sample_range(sample_range_folder(tmp_path, log="silent_mv = 1\nop_silent_mv = 1\ntone_hz = 2000\n"))


def test_sample_range_with_a_garbled_noise_fails(tmp_path):
    with pytest.raises(MeasureError):
        sampler.sample_range(sample_range_folder(tmp_path, log="silent_mv = 1\nop_silent_mv = 1\nnoise_uv = nan\n"
                                                               "tone_hz = 2000\n"))


def test_sample_range_with_a_garbled_run_fails(tmp_path):
    folder = sample_range_folder(tmp_path)
    (folder / "rise_45m").write_text("time source bp out\n1 2 3\n")
    with pytest.raises(MeasureError):
        sampler.sample_range(folder)
