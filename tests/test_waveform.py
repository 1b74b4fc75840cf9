import math

import numpy as np
import pytest

import waveform
from waveform import MeasureError
from wrdata import write_wrdata


# WAVEFORM FILES

def test_wrdata_reads_named_columns(tmp_path):
    write_wrdata(tmp_path / "w.txt", np.array([0.0, 1.0]), envelope=np.array([2.0, 3.0]))
    time, columns = waveform.read_wrdata(tmp_path / "w.txt", ["envelope"])
    assert list(time) == [0.0, 1.0] and list(columns["envelope"]) == [2.0, 3.0]


def test_wrdata_keeps_the_later_of_a_repeated_time(tmp_path):
    write_wrdata(tmp_path / "w.txt", np.array([0.0, 1.0, 1.0, 2.0]), envelope=np.array([2.0, 3.0, 4.0, 5.0]))
    time, columns = waveform.read_wrdata(tmp_path / "w.txt", ["envelope"])
    assert list(time) == [0.0, 1.0, 2.0] and list(columns["envelope"]) == [2.0, 4.0, 5.0]


def test_wrdata_with_time_running_backwards_fails(tmp_path):
    write_wrdata(tmp_path / "w.txt", np.array([0.0, 2.0, 1.0]), envelope=np.array([2.0, 3.0, 4.0]))
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "w.txt", ["envelope"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "none.txt", ["envelope"])


def test_wrdata_garbled_fails(tmp_path):
    (tmp_path / "w.txt").write_text("time envelope\n0 1\n1 x\n")
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "w.txt", ["envelope"])


def test_wrdata_missing_column_fails(tmp_path):
    write_wrdata(tmp_path / "w.txt", np.array([0.0, 1.0]), other=np.array([2.0, 3.0]))
    with pytest.raises(MeasureError):
        waveform.read_wrdata(tmp_path / "w.txt", ["envelope"])


# WINDOWS

def test_window_mean_of_a_ramp():
    time = np.array([0.0, 0.3, 1.0])
    assert waveform.window_mean(time, time, 0.2, 0.6) == pytest.approx(0.4)


def test_window_outside_the_run_fails():
    with pytest.raises(MeasureError):
        waveform.window_mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, 1.5)


def test_settle_time_of_a_decay():
    time = np.linspace(0, 5e-3, 50001)
    value = 1.0 + 0.5 * np.exp(-time / 0.5e-3)
    settle, final = waveform.settle_time(time, value, 0.0, 4e-3, 5e-3, 0.05)
    assert settle == pytest.approx(0.5e-3 * math.log(10), rel=1e-2)
    assert final == pytest.approx(1.0, abs=1e-3)


def test_settle_time_ignores_what_follows_its_span():
    time = np.linspace(0, 5e-3, 50001)
    value = 1.0 + 0.5 * np.exp(-time / 0.5e-3) + 2.0 * (time > 4.5e-3)
    settle, _ = waveform.settle_time(time, value, 0.0, 3.5e-3, 4e-3, 0.05)
    assert settle == pytest.approx(0.5e-3 * math.log(10), rel=1e-2)


def test_settle_time_still_moving_at_the_end_fails():
    time = np.linspace(0, 5e-3, 50001)
    with pytest.raises(MeasureError):
        waveform.settle_time(time, time * 1e3, 0.0, 4e-3, 5e-3, 0.05)


def test_running_mean_of_a_short_spike():
    time = np.linspace(0, 1e-3, 100001)
    value = np.ones_like(time)
    value[50000] = 1e4
    mean = waveform.running_mean(time, value, 30e-6)
    assert mean[40000] == pytest.approx(1.0)
    assert np.max(mean) == pytest.approx(1.0 + (1e4 - 1) * 10e-9 / 30e-6, rel=1e-3)


def test_running_mean_of_a_step_lags_by_its_span():
    time = np.linspace(0, 1e-3, 100001)
    value = 2.0 * (time >= 0.5e-3) - 1.0
    mean = waveform.running_mean(time, value, 0.1e-3)
    assert mean[np.searchsorted(time, 0.55e-3)] == pytest.approx(0.0, abs=1e-3)
    assert mean[np.searchsorted(time, 0.45e-3)] == pytest.approx(-1.0)
    assert mean[np.searchsorted(time, 0.65e-3)] == pytest.approx(1.0)


def test_running_mean_over_no_span_fails():
    with pytest.raises(MeasureError):
        waveform.running_mean(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.0)
