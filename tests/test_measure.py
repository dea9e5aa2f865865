import math
from pathlib import Path

import numpy as np
import pytest

from taiquad import measure
from taiquad.measure import MeasureError

CASES = Path(__file__).parent / "cases"

F_RF = 5.3e9
F_LO = 5.295e9
F_IF = 5e6


def uneven_time(t_stop, step_min, step_max, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(2 * t_stop / (step_min + step_max)) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def write(path, text):
    path.write_text(text)
    return path


# table reader

def test_read_wrdata_layout():
    columns = ["time", "v(out_p)", "i(vdd)"]
    table = measure.read_table(CASES / "measure_wrdata.txt", columns, scale="time")
    assert list(table) == columns
    assert table["time"][-1] == pytest.approx(4e-14)
    assert table["v(out_p)"][2] == pytest.approx(0.823456789)
    assert table["i(vdd)"][1] == pytest.approx(-9.87654321e-03)


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_table(tmp_path / "absent.txt", ["time"])


def test_read_missing_column(tmp_path):
    path = write(tmp_path / "t.txt", "time v(rf_p)\n0 1\n1e-12 2\n")
    with pytest.raises(MeasureError, match=r"no column v\(rf_n\)"):
        measure.read_table(path, ["time", "v(rf_p)", "v(rf_n)"])


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("\n  \n", "empty file"),
    (" time v(a)\n", "no data rows"),
    ("0 1\n1 2\n", "no header"),
])
def test_read_empty(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_table(write(tmp_path / "t.txt", text), ["time"])


@pytest.mark.parametrize("row, message", [
    ("2e-12 Error: timestep too small", "fields"),
    ("2e-12 abc", "'abc' is not a number"),
    ("2e-12 nan", "non-finite"),
    ("2e-12 -inf", "non-finite"),
    ("2e-12", "1 fields, header has 2"),
])
def test_read_garbled_row(tmp_path, row, message):
    path = write(tmp_path / "t.txt", f"time v(a)\n0 1\n1e-12 1\n{row}\n3e-12 1\n")
    with pytest.raises(MeasureError, match=message) as error:
        measure.read_table(path, ["time", "v(a)"])
    assert "t.txt:4" in str(error.value)


@pytest.mark.parametrize("times", ["0 2e-12 1e-12 3e-12", "0 1e-12 1e-12 3e-12"])
def test_read_time_not_rising(tmp_path, times):
    rows = "".join(f"{t} 0.5\n" for t in times.split())
    path = write(tmp_path / "t.txt", "time v(a)\n" + rows)
    with pytest.raises(MeasureError, match="t.txt:4: time does not increase"):
        measure.read_table(path, ["time", "v(a)"], scale="time")


def test_read_repeated_column(tmp_path):
    path = write(tmp_path / "t.txt", "time v(a) v(a)\n0 1 2\n")
    with pytest.raises(MeasureError, match="repeated column"):
        measure.read_table(path, ["time"])


def test_read_keys(tmp_path):
    path = write(tmp_path / "k.txt", "va_p 0.8\n\nva_n -1.5e-3\ncode 17\n")
    assert measure.read_keys(path, ["va_n", "va_p"]) == {"va_n": -1.5e-3, "va_p": 0.8}


@pytest.mark.parametrize("text, message", [
    ("va_p 0.8\n", "no key va_n"),
    ("va_p 0.8\nva_n\n", "expected 'key value'"),
    ("va_p 0.8\nva_n 0.8 V\n", "expected 'key value'"),
    ("va_p 0.8\nva_n x\n", "'x' is not a number"),
    ("va_p 0.8\nva_n nan\n", "non-finite"),
    ("va_p 0.8\nva_p 0.7\nva_n 0.8\n", "repeated key va_p"),
])
def test_read_keys_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_keys(write(tmp_path / "k.txt", text), ["va_p", "va_n"])


def test_read_keys_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_keys(tmp_path / "trim.txt", ["va_p"])


# fourier amplitude

def test_fourier_amplitude_uneven_steps():
    t = uneven_time(12e-9, 2e-12, 10e-12, seed=1)
    v = 0.5 + 0.37 * np.cos(2 * np.pi * 1e9 * t + 0.4) + 0.1 * np.sin(2 * np.pi * 2e9 * t)
    amplitude = measure.fourier_amplitude(t, v, 1e9, 1.3e-9, periods=10, highest=4e9)
    assert amplitude == pytest.approx(0.37, rel=1e-3)


def test_fourier_amplitude_takes_window_from_t_start():
    t = uneven_time(20e-9, 2e-12, 10e-12, seed=2)
    v = np.where(t < 8e-9, 1.0, 2.0) * np.sin(2 * np.pi * 1e9 * t)
    assert measure.fourier_amplitude(t, v, 1e9, 8e-9, periods=10) == pytest.approx(2.0, rel=2e-3)
    assert measure.fourier_amplitude(t, v, 1e9, 0.0, periods=8) == pytest.approx(1.0, rel=2e-3)


@pytest.mark.parametrize("t_start, periods", [(-1e-9, 5), (6e-9, 5), (0.0, 11)])
def test_fourier_amplitude_window_outside(t_start, periods):
    t = np.linspace(0, 10e-9, 2001)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.fourier_amplitude(t, np.sin(2 * np.pi * 1e9 * t), 1e9, t_start, periods)


def test_fourier_amplitude_whole_periods_only():
    t = np.linspace(0, 10e-9, 2001)
    with pytest.raises(MeasureError, match="whole positive"):
        measure.fourier_amplitude(t, t, 1e9, 0.0, periods=2.5)


# conversion gain

def mixer_waveforms(gain, rf_amplitude, t_start, seed):
    t = uneven_time(t_start + 1 / F_IF + 2e-9, 1e-12, 3e-12, seed)
    settled = t >= t_start
    rf_diff = (rf_amplitude * np.cos(2 * np.pi * F_RF * t + 0.7)
               + 2e-3 * np.sin(2 * np.pi * F_LO * t))
    out_diff = (
        np.where(settled, gain, 3 * gain) * rf_amplitude * np.cos(2 * np.pi * F_IF * t - 1.1)
        + 4e-3
        + 0.05 * np.cos(2 * np.pi * 2 * F_LO * t)
        + 0.02 * np.cos(2 * np.pi * (F_RF + F_LO) * t)
    )
    return t, rf_diff, out_diff


@pytest.mark.parametrize("gain, expected_db", [(2.5, 7.9588), (0.5, -6.0206)])
def test_conversion_gain(gain, expected_db):
    t, rf_diff, out_diff = mixer_waveforms(gain, 6.3e-3, 20e-9, seed=3)
    gain_db = measure.conversion_gain_db(t, rf_diff, out_diff, F_RF, F_IF, 20e-9)
    assert gain_db == pytest.approx(expected_db, abs=0.02)


def test_conversion_gain_needs_whole_beat():
    t, rf_diff, out_diff = mixer_waveforms(2.5, 6.3e-3, 20e-9, seed=4)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.conversion_gain_db(t, rf_diff, out_diff, F_RF, F_IF, 25e-9)
    with pytest.raises(MeasureError, match="whole multiple"):
        measure.conversion_gain_db(t, rf_diff, out_diff, 5.3e9, 5.1e6, 20e-9)


@pytest.mark.parametrize("small, large, expected", [
    (9.5, 8.7, 0.8),
    (8.7, 9.5, 0.8),
    (-2.0, -3.5, 1.5),
])
def test_gain_change_is_magnitude(small, large, expected):
    assert measure.gain_change_db(small, large) == pytest.approx(expected)


# feedthrough

@pytest.mark.parametrize("leak_p, leak_n", [(4e-3, 2e-3), (2e-3, 4e-3)])
def test_feedthrough_known_leak(leak_p, leak_n):
    t = uneven_time(30e-9, 2e-12, 6e-12, seed=5)
    start = np.where(t < 10e-9, 5.0, 1.0)
    v_p = (start * leak_p * np.sin(2 * np.pi * F_LO * t + 0.2)
           + 1e-3 * np.sin(2 * np.pi * 3 * F_LO * t))
    v_n = -start * leak_n * np.sin(2 * np.pi * F_LO * t + 0.25) + 2e-4

    # (16 + 4) uV^2 / 100 ohm into 2 mW available is -40 dB
    lo_amplitude = math.sqrt(2e-3 * 4 * 50)
    lo_rf_db = measure.feedthrough_db(t, v_p, v_n, 50.0, F_LO, lo_amplitude, 10e-9, 100)
    assert lo_rf_db == pytest.approx(-40.0, abs=0.02)


def test_feedthrough_window_outside():
    t = uneven_time(30e-9, 2e-12, 6e-12, seed=6)
    v = 1e-3 * np.sin(2 * np.pi * F_LO * t)
    with pytest.raises(MeasureError, match="outside the data"):
        measure.feedthrough_db(t, v, -v, 50.0, F_LO, 0.632, 20e-9, 100)


# held states and dac

@pytest.mark.parametrize("states, expected", [
    ((0.800, 0.805, 0.802, 0.803), -3.0),
    ((0.802, 0.803, 0.800, 0.805), -3.0),
    ((0.805, 0.800, 0.803, 0.802), 3.0),
    ((0.810, 0.800, 0.790, 0.804), -2.0),
])
def test_held_offset_is_signed(states, expected):
    assert measure.held_offset_mv(*states) == pytest.approx(expected)


@pytest.mark.parametrize("v_code0, v_code63", [(0.0378, -0.0378), (-0.0378, 0.0378)])
def test_dac_lsb_is_magnitude(v_code0, v_code63):
    assert measure.dac_lsb_mv(v_code0, v_code63) == pytest.approx(1.2)


@pytest.mark.parametrize("slope", [1.2, -1.2])
@pytest.mark.parametrize("first, second", [(0.4, -0.7), (-0.7, 0.4)])
def test_dnl_picks_largest_step_error(slope, first, second):
    steps = np.full(63, slope)
    steps[10] += first * slope
    steps[40] += second * slope
    levels = np.concatenate(([5.0], 5.0 + np.cumsum(steps)))

    lsb = (63 + first + second) * slope / 63
    expected = max(abs((1 + first) * slope / lsb - 1), abs((1 + second) * slope / lsb - 1))
    assert measure.dnl_max_lsb(levels) == pytest.approx(expected)
    assert expected == pytest.approx(0.6984, abs=1e-3)


def test_dnl_flat_dac_fails():
    with pytest.raises(MeasureError, match="does not move"):
        measure.dnl_max_lsb(np.full(64, 3.0))


# supply current

def test_average_current_of_supply_ripple():
    t = uneven_time(40e-9, 5e-12, 50e-12, seed=7)
    i = -(8e-3 + 2e-3 * np.sin(2 * np.pi * 100e6 * t))
    assert measure.average_current_ma(t, i, 10e-9, 30e-9) == pytest.approx(8.0, rel=1e-4)


def test_average_current_window_edges():
    t = uneven_time(12e-9, 0.1e-9, 0.7e-9, seed=8)
    i = -1e-3 * t / 1e-9
    assert measure.average_current_ma(t, i, 2.5e-9, 9.1e-9) == pytest.approx(5.8, rel=1e-9)


@pytest.mark.parametrize("t_start, t_stop, message", [
    (9.1e-9, 2.5e-9, "empty"),
    (5e-9, 5e-9, "empty"),
    (2e-9, 20e-9, "outside the data"),
])
def test_average_current_bad_window(t_start, t_stop, message):
    t = np.linspace(0, 12e-9, 100)
    with pytest.raises(MeasureError, match=message):
        measure.average_current_ma(t, t, t_start, t_stop)


# noise figure estimate

def test_nf_matched_termination_is_3db():
    rf = {"rs_p": 1e-22, "rs_n": 1e-22, "xr_term_p": 1e-22, "xr_term_n": 1e-22, "xm_gm_p": 0.0}
    nf = measure.nf_dsb_db(rf, ["rs_p", "rs_n"], {}, 100.0)
    assert nf == pytest.approx(10 * math.log10(2), abs=1e-9)


def test_nf_baseband_against_both_sidebands():
    # the source reaches the output from two sidebands, 2 K^2 S, a baseband element once
    conversion = 80.0
    source = 2 * conversion**2 * 2e-22
    nf = measure.nf_dsb_db({"rs": 2e-22}, ["rs"], {"xm_quad": source, "xr_load": source}, conversion)
    assert nf == pytest.approx(10 * math.log10(3), abs=1e-9)
    nf_half = measure.nf_dsb_db({"rs": 2e-22}, ["rs"], {"xm_quad": source}, conversion / 2)
    assert nf_half == pytest.approx(10 * math.log10(5), abs=1e-9)


@pytest.mark.parametrize("rf, source, baseband, conversion, message", [
    ({"rs": 1e-22}, ["rs_n"], {}, 80.0, "no noise density for source rs_n"),
    ({"rs": float("nan")}, ["rs"], {}, 80.0, "noise density of rs"),
    ({"rs": 1e-22}, ["rs"], {"xm": -1e-16}, 80.0, "noise density of xm"),
    ({"rs": 1e-22}, ["rs"], {}, 0.0, "not positive"),
    ({"rs": 0.0}, ["rs"], {"xm": 1e-16}, 80.0, "the source makes no noise"),
])
def test_nf_bad_input(rf, source, baseband, conversion, message):
    with pytest.raises(MeasureError, match=message):
        measure.nf_dsb_db(rf, source, baseband, conversion)


@pytest.mark.parametrize("overdrive, amplitude, share", [
    (0.2 / math.sqrt(2), 0.4, 1 / 3),
    (0.4 / math.sqrt(2), 0.4, 1.0),
    (1.0, 0.4, 1.0),
    (1e-6, 0.4, 2 / math.pi * math.sqrt(2) * 1e-6 / 0.4),
])
def test_balanced_share(overdrive, amplitude, share):
    assert measure.balanced_share(overdrive, amplitude) == pytest.approx(share, rel=1e-6)


@pytest.mark.parametrize("overdrive, amplitude, message", [
    (0.0, 0.4, "overdrive"),
    (0.1, -0.4, "lo amplitude"),
    (float("nan"), 0.4, "overdrive"),
])
def test_balanced_share_bad_input(overdrive, amplitude, message):
    with pytest.raises(MeasureError, match=message):
        measure.balanced_share(overdrive, amplitude)
