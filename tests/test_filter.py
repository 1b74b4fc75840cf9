import numpy as np
import pytest

import filter as bandpass
from waveform import MeasureError


# SPECTRA

@pytest.mark.parametrize("third", [0.01, 0.02])
def test_thd_of_a_known_third_harmonic(third):
    frequency = 2e3
    time = np.linspace(0, 3e-3, 30001)
    value = 0.05 * np.sin(2 * np.pi * frequency * time) + third * 0.05 * np.sin(6 * np.pi * frequency * time + 0.3)
    amplitudes = bandpass.harmonics(time, value, frequency, 1e-3, 4)
    assert amplitudes[0] == pytest.approx(0.05, rel=1e-3)
    assert bandpass.thd(amplitudes) == pytest.approx(third, rel=1e-2)


def test_level_at_in_either_order():
    inputs = np.array([0.01, 0.02, 0.03, 0.05, 0.07])
    distortions = 0.01 * (inputs / 0.04) ** 2
    level, reached = bandpass.level_at(inputs, distortions)
    assert reached and level == pytest.approx(0.04, rel=1e-6)
    level, reached = bandpass.level_at(inputs[::-1], distortions[::-1])
    assert reached and level == pytest.approx(0.04, rel=1e-6)


def test_level_never_reached_is_a_bound():
    level, reached = bandpass.level_at([0.01, 0.1], [0.001, 0.005])
    assert not reached and level == 0.1


def test_level_above_target_at_once_fails():
    with pytest.raises(MeasureError):
        bandpass.level_at([0.01, 0.1], [0.02, 0.05])


# EFFECTIVE m

def diffusor_curve(m, kappa=0.7, offset=0.0, vt=0.025852):
    vdm = np.linspace(-60e-3, 60e-3, 241)
    return vdm, 97e-9 * bandpass.diffusor_gm_shape(vdm - offset, kappa, m, vt), vt


@pytest.mark.parametrize("m", [0.25, 0.5, 1.0])
def test_effective_m_of_a_known_curve(m):
    vdm, gm, vt = diffusor_curve(m)
    fit = bandpass.fit_effective_m(vdm, gm, vt)
    assert fit["effective_m"] == pytest.approx(m, rel=0.01)
    assert fit["fit_kappa"] == pytest.approx(0.7, rel=0.01)


@pytest.mark.parametrize("offset", [1e-3, -2e-3])
def test_effective_m_finds_the_sign_of_the_offset(offset):
    vdm, gm, vt = diffusor_curve(0.5, offset=offset)
    fit = bandpass.fit_effective_m(vdm, gm, vt)
    assert fit["fit_offset_mv"] == pytest.approx(offset * 1e3, abs=0.01)
    assert fit["effective_m"] == pytest.approx(0.5, rel=0.01)


def test_effective_m_of_a_curve_unlike_equation_4_fails():
    vdm = np.linspace(-60e-3, 60e-3, 241)
    with pytest.raises(MeasureError):
        bandpass.fit_effective_m(vdm, 97e-9 * (1 + 8 * vdm), 0.025852)


def test_effective_m_of_a_garbled_curve_fails():
    vdm, gm, vt = diffusor_curve(0.5)
    gm[100] = np.nan
    with pytest.raises(MeasureError):
        bandpass.fit_effective_m(vdm, gm, vt)


def test_effective_m_reads_the_bench_file(tmp_path, monkeypatch):
    vdm, gm, vt = diffusor_curve(0.5, vt=8.617333e-5 * 300.15)
    rows = "\n".join(f"{v:.10e} {g:.10e}" for v, g in zip(vdm, gm))
    (tmp_path / "gm_linear.txt").write_text("sweep_input sweep_gm\n" + rows + "\n")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert bandpass.gm_linear(tmp_path)["effective_m"] == pytest.approx(0.5, rel=0.01)
    (tmp_path / "gm_linear.txt").write_text("sweep_input\n" + "\n".join(f"{v:.10e}" for v in vdm) + "\n")
    with pytest.raises(MeasureError):
        bandpass.gm_linear(tmp_path)
