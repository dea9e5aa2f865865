import math

import numpy as np
import pytest

from taiquad import model_bench


def test_tanh_fundamental_small_signal():
    assert model_bench.tanh_fundamental(0.0) == 1.0
    # tanh(u) = u - u^3 / 3, and the fundamental of sin^3 is 3/4
    x = 0.05
    assert model_bench.tanh_fundamental(x) == pytest.approx(1 - x**2 / 4, rel=1e-6)


def test_tanh_fundamental_hard_limit():
    # a square wave of amplitude 1 has a fundamental of 4 / pi
    x = 1e3
    assert model_bench.tanh_fundamental(x) == pytest.approx(4 / math.pi / x, rel=1e-3)


@pytest.mark.parametrize("limit", [0.5e-3, 2e-3, 8e-3])
def test_fit_limit_round_trip(limit):
    drive = 2e-3
    compression = model_bench.tanh_fundamental(drive / limit)
    assert model_bench.fit_limit(compression, drive) == pytest.approx(limit, rel=1e-4)


def test_fit_limit_without_compression():
    drive = 2e-3
    assert model_bench.fit_limit(1.01, drive) == pytest.approx(1e3 * drive)


@pytest.mark.parametrize("ratio", [0.0, -0.5])
def test_fit_limit_refuses_a_ratio_that_is_not_positive(ratio):
    with pytest.raises(model_bench.BenchError, match="not positive"):
        model_bench.fit_limit(ratio, 1e-3)


def held(**changes):
    values = {"held_a": 3e-3, "held_b": -1e-3, "held_cm": 0.9, "gm": 0.025, "g_in": 0.016,
              "c_in": 0.3e-12, "r_load": 300.0, "c_out": 0.25e-12, "held_a31": 2.1e-3,
              "held_a33": 3.9e-3}
    values.update(changes)
    return values


def test_derive_offsets_and_step():
    parameters = model_bench.derive(held(), {"compression": 1.0, "v_rf_m14": 0.1},
                                    {"switch_gain": 0.7, "idd": 12e-3}, vdd=1.2)
    # out_p - out_n = -r_load i_diff
    assert parameters["i_offset"] == pytest.approx(-1e-3 / 300)
    assert parameters["i_steer"] == pytest.approx(-2e-3 / 300)
    assert parameters["i_step"] == pytest.approx(-0.9e-3 / 300)
    assert parameters["i_out"] == pytest.approx(0.3 / 300)
    assert parameters["i_supply"] == pytest.approx(12e-3 - 2e-3)
    assert parameters["switch_gain"] == 0.7


def test_derive_steer_sign_follows_the_states():
    swapped = held(held_a=-1e-3, held_b=3e-3)
    parameters = model_bench.derive(swapped, {"compression": 1.0, "v_rf_m14": 0.1},
                                    {"switch_gain": 0.7, "idd": 12e-3}, vdd=1.2)
    assert parameters["i_steer"] == pytest.approx(2e-3 / 300)
    assert parameters["i_offset"] == pytest.approx(-1e-3 / 300)


def test_printed_figures_are_read():
    text = "held_a = -1.41478E-05\nReference value :  0.00000e+00\ngm = 0.0236976\nr_load = \n"
    found = dict(model_bench.PRINTED.findall(text))
    assert found == {"held_a": "-1.41478E-05", "gm": "0.0236976"}


def test_derive_gives_every_parameter_in_order():
    parameters = model_bench.derive(held(), {"compression": 1.0, "v_rf_m14": 0.1},
                                    {"switch_gain": 0.7, "idd": 12e-3}, vdd=1.2)
    assert tuple(parameters) == model_bench.PARAMETERS


def test_model_parameters_are_declared():
    source = model_bench.MODEL_SOURCE.read_text()
    for name in model_bench.PARAMETERS:
        assert f"parameter real {name} " in source


def test_rf_sources_by_number_and_by_parameter():
    assert "sin(0 0.004472 5.3e+09)" in model_bench.rf_sources(4.472e-3)
    assert "sin(0 -0.004472 5.3e+09)" in model_bench.rf_sources(4.472e-3)
    assert "sin(0 {arf} 5.3e+09)" in model_bench.rf_sources("arf")
    assert "sin(0 {-arf} 5.3e+09)" in model_bench.rf_sources("arf")


@pytest.mark.parametrize("model, transistor", [(9.26, 9.80), (10.34, 9.80)])
def test_gain_error_is_a_magnitude(model, transistor):
    assert model_bench.gain_error_db(model, transistor) == pytest.approx(0.54)
