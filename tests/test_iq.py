import cmath
import math

import numpy as np
import pytest

from taiquad import iq, iq_trim
from taiquad.measure import MeasureError


def ratio(amplitude, degrees):
    return cmath.rect(amplitude, math.radians(degrees))


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_separate_takes_lo_error_and_baseband_phase_apart(sense):
    # the LO error turns the two beats opposite ways, the baseband phase the same way, twice as
    # far at the lower beat
    lo_error, baseband = 0.8, 0.3
    upper = ratio(1.0, sense * (90 + lo_error) + baseband)
    lower = ratio(1.0, -sense * (90 + lo_error) + 2 * baseband)
    parts = iq.separate(upper, lower)
    assert parts["sense"] == sense
    assert parts["quadrature"] == pytest.approx(lo_error)
    assert parts["baseband"] == pytest.approx(baseband)


def test_separate_refuses_outputs_out_of_quadrature():
    with pytest.raises(MeasureError):
        iq.separate(ratio(1.0, 20), ratio(1.0, -20))


def test_image_rejection_known_points():
    # 0.1 dB of gain error alone and 0.64 degree alone each leave about 45 dB
    assert iq.image_rejection_db(10 ** (0.1 / 20), 0) == pytest.approx(44.8, abs=0.1)
    assert iq.image_rejection_db(1.0, 0.64) == pytest.approx(45.06, abs=0.05)
    with pytest.raises(MeasureError):
        iq.image_rejection_db(1.0, 0.0)


def test_narrow_beat_keeps_lo_error_and_scales_baseband():
    lo_error, baseband = -0.4, 0.5
    upper = ratio(1.02, 90 + lo_error + baseband)
    lower = ratio(1.02 + 0.003, -(90 + lo_error) + 2 * baseband)
    parts = iq.separate(upper, lower)
    amplitude, error = iq.narrow_beat(upper, lower, parts)
    assert error == pytest.approx(lo_error + baseband / 10)
    assert amplitude == pytest.approx(1.02 - 0.003 / 3 * (1 - 0.01), rel=1e-6)


def test_gain_losses_add_conductance():
    losses = iq_trim.gain_losses([0.046, 0.092, 0.183, 0.363])
    assert losses[0] == 0
    assert losses[1] == pytest.approx(0.046)
    assert losses[15] == pytest.approx(20 * math.log10(1 + sum(10 ** (x / 20) - 1 for x in [0.046, 0.092, 0.183, 0.363])))
    assert all(b > a for a, b in zip(losses, losses[1:]))


def test_pick_codes_signs():
    losses = iq_trim.gain_losses([0.046, 0.092, 0.183, 0.363])
    before = {"narrow_phase_error_deg": 1.0, "quadrature_sense": 1.0, "narrow_gain_error_db": 0.0}
    phase_code, gain_code, _ = iq_trim.pick_codes(before, 0.1, 0.0, losses)
    signed = round(-1.0 / (0.1 * iq_trim.PHASE_AT_OUTPUT))
    assert phase_code == -signed and phase_code < 32
    assert gain_code == 0

    before["narrow_phase_error_deg"] = -1.0
    phase_code, _, _ = iq_trim.pick_codes(before, 0.1, 0.0, losses)
    assert phase_code == 32 - signed

    # q above i: q is turned down, sign bit low
    before = {"narrow_phase_error_deg": 0.0, "quadrature_sense": 1.0, "narrow_gain_error_db": 0.2}
    _, gain_code, _ = iq_trim.pick_codes(before, 0.1, 0.0, losses)
    assert gain_code < 16 and losses[gain_code] == pytest.approx(0.2, abs=0.03)
    before["narrow_gain_error_db"] = -0.2
    _, gain_code, _ = iq_trim.pick_codes(before, 0.1, 0.0, losses)
    assert gain_code >= 16 and losses[gain_code - 16] == pytest.approx(0.2, abs=0.03)


def test_pick_codes_takes_up_the_phase_codes_swing():
    losses = iq_trim.gain_losses([0.046, 0.092, 0.183, 0.363])
    before = {"narrow_phase_error_deg": -2.0, "quadrature_sense": 1.0, "narrow_gain_error_db": 0.0}
    phase_code, gain_code, target = iq_trim.pick_codes(before, 0.15, -0.02, losses)
    signed = phase_code - 32
    assert signed > 0
    # i delayed, its swing and gain lower, so q is turned down
    assert target == pytest.approx(signed * 0.02 * iq_trim.GAIN_PER_SWING)
    assert 0 < gain_code < 16


def test_pick_codes_clips_at_full_magnitude():
    losses = iq_trim.gain_losses([0.046, 0.092, 0.183, 0.363])
    before = {"narrow_phase_error_deg": 30.0, "quadrature_sense": 1.0, "narrow_gain_error_db": 0.0}
    phase_code, _, _ = iq_trim.pick_codes(before, 0.1, 0.0, losses)
    assert phase_code == 31


def test_header_at_sets_temperature_and_supply():
    header = "* ss_cold\n.lib x mos_ss\n.option seed=1 \n.temp -20\n.param vdd=1.08\n"
    text = iq_trim.header_at(header, 27, 1.2)
    assert ".temp 27" in text and ".param vdd=1.2" in text
    assert ".temp -20" not in text and "mos_ss" in text
    with pytest.raises(iq_trim.BenchError):
        iq_trim.header_at("* nothing\n.param vdd=1.2\n", 27, 1.2)


def test_pair_body_sets_codes_and_drops_the_branch():
    body = iq_trim.pair_body(40, 21, False, "pair_mid")
    assert ".param phase_code=40" in body and ".param gain_code=21" in body
    assert "xbranch" not in body and "v(rfb_p)" not in body
    assert "pair_mid.txt" in body and "iq.txt" not in body
    with_branch = iq_trim.pair_body(0, 0, True, "pair_picked")
    assert "xbranch" in with_branch and "v(rfb_p)" in with_branch


def test_analyse_reads_a_synthetic_pair():
    # outputs built from the phasor model: q lags i by 90 degrees less a 0.5 degree lo error at the
    # upper beat, and turns the other way at the lower one, with 0.1 dB more gain on q
    t = np.arange(0, 50.001e-9, 1e-12)
    start = 30e-9
    rf = 0.01 * (np.cos(2 * np.pi * iq.F_UPPER * t) + np.cos(2 * np.pi * iq.F_LOWER * t))
    gain, q_gain = 3.0, 3.0 * 10 ** (0.1 / 20)
    lo_error = 0.5
    i_out = gain * 0.01 * (np.cos(2 * np.pi * iq.BEAT_UPPER * t) + np.cos(2 * np.pi * iq.BEAT_LOWER * t))
    q_out = q_gain * 0.01 * (np.cos(2 * np.pi * iq.BEAT_UPPER * t - np.radians(90 - lo_error))
                             + np.cos(2 * np.pi * iq.BEAT_LOWER * t + np.radians(90 - lo_error)))
    # the pins at 0.4 of the source, 66.7 ohm against 100: 13.98 dB of return loss
    table = {"time": t, "v(rf_p)": 0.2 * rf, "v(rf_n)": -0.2 * rf, "v(src_rf_p)": rf / 2, "v(src_rf_n)": -rf / 2,
             "v(outi_p)": i_out / 2, "v(outi_n)": -i_out / 2, "v(outq_p)": q_out / 2, "v(outq_n)": -q_out / 2}
    figures = iq.analyse(table, start)
    assert figures["gain_i_db"] == pytest.approx(20 * math.log10(gain / 0.4), abs=1e-3)
    assert figures["gain_i_source_db"] == pytest.approx(20 * math.log10(gain), abs=1e-3)
    assert figures["return_loss_db"] == pytest.approx(13.98, abs=0.01)
    assert figures["gain_error_db"] == pytest.approx(0.1, abs=1e-3)
    assert figures["quad_error_deg"] == pytest.approx(-lo_error, abs=1e-3)
    assert figures["baseband_phase_deg"] == pytest.approx(0, abs=1e-3)
    assert figures["image_rejection_db"] == pytest.approx(
        iq.image_rejection_db(10 ** (0.1 / 20), figures["narrow_phase_error_deg"]), abs=1e-6)
