# ------------------------------------------------------------------------------
# test_model.py  behavioural loop and its parameters
# ------------------------------------------------------------------------------
import dataclasses
import math

import numpy as np
import pytest

from masbpres import ideal_loop, sndr
from masbpres.model import loop, parameters


def test_ideal_model_at_minus_3_dbfs():
    # a = 0.25, b = 2, g = 2, no leak, no noise: worst of the estimator's 8 records
    params = parameters.ideal()
    bits = loop.run(params, sndr.tone_inputs(params.vref))
    figures = [sndr.sndr_db(sndr.record_of(row)) for row in bits]
    assert sndr.worst(figures) == pytest.approx(56.93, abs=0.02)


def test_ideal_model_matches_the_phase_table_loop():
    inputs = loop.tone(600, 150, 600, 0.5, 0.4)
    expected = ideal_loop.bits(inputs)
    assert np.array_equal(loop.run(parameters.ideal(), inputs)[0], expected)


def test_dac_twice_its_size_costs_snr():
    params = dataclasses.replace(parameters.ideal(), a_dac=0.5)
    bits = loop.run(params, sndr.tone_inputs(params.vref, records=1))
    assert sndr.sndr_db(sndr.record_of(bits[0])) < 50


def test_ring_error_round_trip():
    for error in (-0.04, -0.0003, 0.0, 0.002, 0.045):
        g = parameters.g_from_error(error, 0.9998, 0.9997)
        assert parameters.pole_angle(g, 0.9998, 0.9997) - math.pi / 2 == pytest.approx(error, abs=1e-12)


def test_code_raises_g_by_one_step():
    params = parameters.ideal()
    step = params.at_code(17).g / params.at_code(16).g - 1
    assert step == pytest.approx(3.6e-15 / 1.2e-12, rel=1e-6)
    assert params.at_code(17).true_g_error > params.at_code(16).true_g_error


def test_mid_code_capacitance():
    assert parameters.cg(16) == pytest.approx(1.2e-12, rel=1e-9)


@pytest.mark.parametrize("code", [-1, 32, 16.5])
def test_code_outside_range_fails(code):
    with pytest.raises(parameters.ParameterError):
        parameters.cg(code)


def test_ktc_noise_at_27_c():
    assert parameters.ktc_noise(27.0) == pytest.approx(0.576e-3, rel=0.01)
    assert parameters.ktc_noise(125.0) > parameters.ktc_noise(-40.0)


def test_real_poles_fail():
    with pytest.raises(parameters.ParameterError):
        parameters.pole_angle(4.5, 1.0, 1.0)


def test_noisy_model_needs_seeds():
    params = dataclasses.replace(parameters.ideal(), noise=1e-3)
    with pytest.raises(loop.LoopError):
        loop.run(params, np.zeros((2, 100)))


def test_garbled_input_fails():
    with pytest.raises(loop.LoopError):
        loop.run(parameters.ideal(), np.array([0.0, np.nan, 0.0]))
    with pytest.raises(loop.LoopError):
        loop.run(parameters.ideal(), np.zeros((1, 0)))


def test_states_stay_inside_the_swing():
    params = parameters.ideal()
    _, a, b = loop.run(params, loop.tone(4000, 1000, 4000, 1.2, 0.0), states=True)
    assert np.abs(a).max() <= params.swing and np.abs(b).max() <= params.swing
