import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

import model
from model import mismatch

VT = 25.7e-3  # "Linearized transconductors for subthreshold cochlear filter banks", section 2
KAPPA = 0.7
IB = 10e-9
CASES = Path(__file__).resolve().parent / "cases"


# FIGURES OF THE PAPER, SECTIONS 2 AND 3

def test_linear_range_of_the_simple_pair():
    assert model.linear_range(IB, KAPPA, VT) * 1e3 == pytest.approx(14.7, abs=0.05)


def test_linear_range_with_double_diffusors():
    assert model.linear_range(IB, KAPPA, VT, m=0.5) * 1e3 == pytest.approx(58.4, abs=0.05)


def test_linear_range_scales_with_vt_over_kappa():
    assert model.linear_range(IB, KAPPA / 2, VT) == pytest.approx(2 * model.linear_range(IB, KAPPA, VT), rel=1e-6)


def test_hd3_estimate_of_the_simple_pair():
    amplitude = model.simple_pair_hd3_input_estimate(KAPPA, VT)
    assert amplitude * 1e3 == pytest.approx(25.4, abs=0.05)
    assert model.simple_pair_hd3_estimate(amplitude, KAPPA, VT) == pytest.approx(0.01, rel=1e-9)


def test_exact_hd3_of_the_simple_pair():
    amplitude = model.simple_pair_hd3_input(KAPPA, VT)
    assert amplitude * 1e3 == pytest.approx(25.8, abs=0.05)
    assert amplitude > model.simple_pair_hd3_input_estimate(KAPPA, VT)


def test_third_harmonic_of_a_cubic():
    # v - v^3/3 at amplitude a: third harmonic a^3/12 over a fundamental of a - a^3/4
    levels = model.harmonics(lambda v: v - v ** 3 / 3, 0.2, 3)
    assert levels[0] == pytest.approx(0.2 - 0.2 ** 3 / 4, rel=1e-9)
    assert levels[1] == pytest.approx(0.0, abs=1e-12)
    assert levels[2] == pytest.approx(0.2 ** 3 / 12, rel=1e-9)


def test_first_order_noise_at_5_pf():
    gm = model.nominal_gm(IB, KAPPA, VT)
    power = model.first_order_output_noise(model.pair_noise(IB), gm, 5e-12)
    assert math.sqrt(power) * 1e6 == pytest.approx(34.3, abs=0.05)


def test_double_diffusor_noise_is_three_halves_of_the_pair():
    gm = model.nominal_gm(IB, KAPPA, VT, m=0.5)
    power = model.first_order_output_noise(model.pair_noise(IB), gm, 5e-12)
    assert power == pytest.approx(3 * 1.602176634e-19 * VT / (2 * KAPPA * 5e-12), rel=1e-9)


def test_dynamic_ranges():
    pair = model.first_order_output_noise(model.pair_noise(IB), model.nominal_gm(IB, KAPPA, VT), 5e-12)
    diffusors = model.first_order_output_noise(model.pair_noise(IB), model.nominal_gm(IB, KAPPA, VT, 0.5), 5e-12)
    assert model.dynamic_range_db(model.linear_range(IB, KAPPA, VT), pair) == pytest.approx(43.6, abs=0.05)
    assert model.dynamic_range_db(model.linear_range(IB, KAPPA, VT, 0.5), diffusors) == pytest.approx(53.8, abs=0.05)


def test_mirror_noise_stands_beside_the_pair():
    assert model.pair_noise(IB) == pytest.approx(2 * 1.602176634e-19 * IB, rel=1e-9)
    assert model.mirror_noise(IB, share=0.5) == pytest.approx(model.pair_noise(IB) / 2, rel=1e-9)


def test_band_noise_of_a_flat_density():
    assert model.band_noise(lambda f: 2e-12, 100.0, 10e3) == pytest.approx(2e-12 * 9900, rel=1e-6)


# TRANSCONDUCTOR

def test_transfer_curves_are_odd_and_saturate_at_ib():
    for current in (model.simple_pair_current, model.double_diffusor_current):
        assert current(10e-3, IB, KAPPA, VT) > 0
        assert current(-10e-3, IB, KAPPA, VT) == pytest.approx(-current(10e-3, IB, KAPPA, VT), rel=1e-12)
        assert current(2.0, IB, KAPPA, VT) == pytest.approx(IB, rel=1e-6)


def test_gm_is_the_slope_of_the_transfer():
    step = 1e-6
    for vdm in (0.0, 20e-3, -35e-3):
        slope = (model.double_diffusor_current(vdm + step, IB, KAPPA, VT)
                 - model.double_diffusor_current(vdm - step, IB, KAPPA, VT)) / (2 * step)
        assert model.double_diffusor_gm(vdm, IB, KAPPA, VT) == pytest.approx(slope, rel=1e-6)


def test_kappa_is_three_vt_gm_over_ib():
    gm = model.nominal_gm(IB, KAPPA, VT, m=0.5)
    assert gm == pytest.approx(KAPPA * IB / (3 * VT), rel=1e-12)
    assert model.kappa_from_gm(gm, IB, VT) == pytest.approx(KAPPA, rel=1e-12)


def test_thermal_voltage():
    assert model.thermal_voltage(25.0) == pytest.approx(25.69e-3, abs=0.01e-3)


# RESPONSES

def test_first_order_at_its_corner():
    gm, capacitance = 100e-9, 8e-12
    response = model.first_order(gm / (2 * np.pi * capacitance), gm, capacitance)
    assert abs(response) == pytest.approx(1 / math.sqrt(2), rel=1e-9)
    assert np.angle(response, deg=True) == pytest.approx(-45.0, abs=1e-9)


def test_band_pass_gain_at_its_centre_is_g1_over_gq():
    g, capacitance = 100e-9, 8e-12
    centre = model.band_pass_centre(g, g, capacitance, capacitance)
    assert centre == pytest.approx(g / (2 * np.pi * capacitance), rel=1e-12)
    response = model.band_pass(centre, g, g, g / 2, capacitance, capacitance)
    assert response == pytest.approx(2.0, rel=1e-9)
    assert model.band_pass_q(g, g, g / 2, capacitance, capacitance) == pytest.approx(2.0, rel=1e-12)


def test_peak_of_the_product_at_q_2():
    # in-to-bp peak at 0.970 of f0 with a gain of 1.43, as the band-pass is sized
    g, capacitance = 100e-9, 8e-12
    centre = g / (2 * np.pi * capacitance)
    frequency, gain = model.peak(lambda f: model.first_order(f, g, capacitance)
                                 * model.band_pass(f, g, g, g / 2, capacitance, capacitance), centre)
    assert frequency / centre == pytest.approx(0.970, abs=0.0005)
    assert gain == pytest.approx(1.43, abs=0.005)


def test_loaded_channel_without_loads_is_the_ideal_channel():
    parameters = replace(model.read_parameters(CASES / "model_parameters_typ.toml"), mirror_pole=1e10,
                         output_conductance=0.0, output_capacitance=0.0, input_capacitance=0.0,
                         input_coupling=0.0)
    frequencies = np.array([500.0, 2000.0, 8000.0])
    assert model.loaded_channel(frequencies, parameters) == pytest.approx(
        model.ideal_channel(frequencies, parameters), rel=1e-3)


def test_gate_load_lowers_the_centre():
    parameters = model.read_parameters(CASES / "model_parameters_typ.toml")
    loaded, _ = model.channel_peak(parameters)
    unloaded, _ = model.channel_peak(replace(parameters, input_capacitance=0.0, input_coupling=0.0))
    assert 0.9 * unloaded < loaded < 0.97 * unloaded


# MISMATCH

def test_mismatch_draw_repeats_with_its_seed():
    first, _ = mismatch.draw(50, 0.02, seed=3)
    again, _ = mismatch.draw(50, 0.02, seed=3)
    other, _ = mismatch.draw(50, 0.02, seed=4)
    assert np.array_equal(first, again)
    assert not np.allclose(first, other)


def test_mismatch_of_two_cells_in_parallel():
    gm, capacitance = mismatch.draw(4000, 0.02, 0.01)
    assert gm.shape == (4000, 4) and capacitance.shape == (4000, 3)
    assert np.std(gm) == pytest.approx(0.02 / math.sqrt(2), rel=0.05)
    assert np.std(capacitance) == pytest.approx(0.01, rel=0.05)


def test_centre_spread_follows_gm():
    parameters = model.read_parameters(CASES / "model_parameters_typ.toml")
    centres = mismatch.centre_spread(parameters, count=40, sigma_gm=0.02)
    nominal, _ = model.channel_peak(parameters, loaded=False)
    assert np.mean(centres) == pytest.approx(nominal, rel=0.01)
    assert 0.003 < np.std(centres) / nominal < 0.03
