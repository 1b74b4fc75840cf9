"""Behavioural model of the Dorvox channel."""

from .distortion import (double_diffusor_thd_input, harmonics, hd3, simple_pair_hd3_estimate,
                         simple_pair_hd3_input, simple_pair_hd3_input_estimate, thd)
from .noise import band_noise, dynamic_range_db, first_order_output_noise, mirror_noise, pair_noise
from .parameters import ParameterError, Parameters, read_parameters, write_parameters
from .response import (band_pass, band_pass_centre, band_pass_q, channel_peak, first_order,
                       ideal_channel, loaded_channel, peak)
from .transconductor import (double_diffusor_current, double_diffusor_gm, kappa_from_gm, linear_range,
                             nominal_gm, simple_pair_current, simple_pair_gm, thermal_voltage)
