import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

F_RF = 5.3e9
F_LO = 5.295e9
F_IF = 5e6
F_COMPRESSION = 50e6
T_START = 20e-9


def run(bench, folder, *options):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run(
        [sys.executable, "-m", "taiquad.post", bench, *options],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


def write_table(path, columns):
    names = list(columns)
    values = np.column_stack([columns[name] for name in names])
    header = "".join(f" {name:<15}" for name in names)
    np.savetxt(path, values, fmt="% .8e", delimiter=" ", header=header, comments="")


def uneven_time(t_stop, step_min, step_max, seed):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(step_min, step_max, int(2 * t_stop / (step_min + step_max)) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= t_stop]


def mixer_columns(gain, rf_amplitude, seed, f_if=F_IF):
    f_lo = F_RF - f_if
    t = uneven_time(T_START + 1 / f_if + 1e-9, 1e-12, 3e-12, seed)
    settling = np.where(t < T_START, 2.0, 1.0)
    rf_diff = rf_amplitude * np.sin(2 * np.pi * F_RF * t) + 1.5e-3 * np.cos(2 * np.pi * f_lo * t)
    out_diff = (settling * gain * rf_amplitude * np.cos(2 * np.pi * f_if * t + 2.0)
                + 3e-3 + 0.04 * np.cos(2 * np.pi * 2 * f_lo * t))
    return {
        "time": t,
        "v(rf_p)": 0.45 + rf_diff / 2,
        "v(rf_n)": 0.45 - rf_diff / 2,
        "v(out_p)": 0.82 + out_diff / 2,
        "v(out_n)": 0.82 - out_diff / 2,
    }


@pytest.fixture(scope="module")
def mixer_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("mixer")
    write_table(folder / "gain3.txt", mixer_columns(3.0, 4.5e-3, seed=11))
    write_table(folder / "short3.txt", mixer_columns(3.0, 4.5e-3, seed=13, f_if=F_COMPRESSION))
    write_table(folder / "short2p7.txt", mixer_columns(2.7, 89e-3, seed=14, f_if=F_COMPRESSION))
    write_table(folder / "short2p4.txt", mixer_columns(2.4, 4.5e-3, seed=15, f_if=F_COMPRESSION))
    return folder


def mixer_folder(tmp_path, mixer_runs, m40, c40, c14):
    shutil.copy(mixer_runs / m40, tmp_path / "mixer_m40.txt")
    shutil.copy(mixer_runs / c40, tmp_path / "mixer_c40.txt")
    shutil.copy(mixer_runs / c14, tmp_path / "mixer_c14.txt")
    return tmp_path


def assert_fails(result, figures, *fragments):
    assert result.returncode != 0
    assert figures == {}
    for fragment in fragments:
        assert fragment in result.stderr


# mixer

def test_mixer_gain_and_change(tmp_path, mixer_runs):
    folder = mixer_folder(tmp_path, mixer_runs, "gain3.txt", "short3.txt", "short2p7.txt")
    result, figures = run("mixer", folder, "--t-start", str(T_START))
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["gain_db", "gain_c40_db", "gain_m14_db", "gain_change_db"]
    assert figures["gain_db"] == pytest.approx(9.5424, abs=0.02)
    assert figures["gain_c40_db"] == pytest.approx(9.5424, abs=0.02)
    assert figures["gain_m14_db"] == pytest.approx(8.6273, abs=0.02)
    assert figures["gain_change_db"] == pytest.approx(0.9151, abs=0.01)


def test_mixer_gain_rising_with_level(tmp_path, mixer_runs):
    folder = mixer_folder(tmp_path, mixer_runs, "gain3.txt", "short2p7.txt", "short3.txt")
    result, figures = run("mixer", folder, "--t-start", str(T_START))
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(9.5424, abs=0.02)
    assert figures["gain_change_db"] == pytest.approx(0.9151, abs=0.01)


def test_mixer_change_against_its_own_beat(tmp_path, mixer_runs):
    # the gain change is taken between the two short-beat runs, not against the 5 MHz gain
    folder = mixer_folder(tmp_path, mixer_runs, "gain3.txt", "short2p4.txt", "short2p7.txt")
    result, figures = run("mixer", folder, "--t-start", str(T_START))
    assert result.returncode == 0, result.stderr
    assert figures["gain_db"] == pytest.approx(9.5424, abs=0.02)
    assert figures["gain_change_db"] == pytest.approx(1.0231, abs=0.01)


def test_mixer_missing_file(tmp_path, mixer_runs):
    shutil.copy(mixer_runs / "gain3.txt", tmp_path / "mixer_m40.txt")
    shutil.copy(mixer_runs / "short3.txt", tmp_path / "mixer_c40.txt")
    result, figures = run("mixer", tmp_path, "--t-start", str(T_START))
    assert_fails(result, figures, "mixer_c14.txt", "no such file")


def test_mixer_window_past_data(tmp_path, mixer_runs):
    folder = mixer_folder(tmp_path, mixer_runs, "gain3.txt", "short3.txt", "short2p7.txt")
    result, figures = run("mixer", folder, "--t-start", "30e-9")
    assert_fails(result, figures, "mixer_m40.txt", "outside the data")


SHORT = {
    "time": [0.0, 1e-12, 2.5e-12, 3e-12],
    "v(rf_p)": [0.45, 0.46, 0.44, 0.45],
    "v(rf_n)": [0.45, 0.44, 0.46, 0.45],
    "v(out_p)": [0.82, 0.82, 0.82, 0.82],
    "v(out_n)": [0.82, 0.82, 0.82, 0.82],
}


def garble(path, line, text):
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("line, text, fragment", [
    (2, "Warning: timestep too small", "mixer_c14.txt:3"),
    (2, " 1.0e-12 4.6e-01 nan 8.2e-01 8.2e-01", "non-finite"),
    (3, " 0.5e-12 4.6e-01 4.4e-01 8.2e-01 8.2e-01", "time does not increase"),
    (0, " time v(rf_p) v(rf_n) v(out_p) v(out)", "no column v(out_n)"),
])
def test_mixer_garbled(tmp_path, mixer_runs, line, text, fragment):
    shutil.copy(mixer_runs / "gain3.txt", tmp_path / "mixer_m40.txt")
    shutil.copy(mixer_runs / "short3.txt", tmp_path / "mixer_c40.txt")
    path = tmp_path / "mixer_c14.txt"
    write_table(path, SHORT)
    garble(path, line, text)
    result, figures = run("mixer", tmp_path, "--t-start", str(T_START))
    assert_fails(result, figures, fragment)


def test_mixer_empty_table(tmp_path, mixer_runs):
    shutil.copy(mixer_runs / "gain3.txt", tmp_path / "mixer_m40.txt")
    shutil.copy(mixer_runs / "short3.txt", tmp_path / "mixer_c40.txt")
    (tmp_path / "mixer_c14.txt").write_text(" time v(rf_p) v(rf_n) v(out_p) v(out_n)\n")
    result, figures = run("mixer", tmp_path, "--t-start", str(T_START))
    assert_fails(result, figures, "mixer_c14.txt", "no data rows")


def test_mixer_without_run_folder(mixer_runs):
    result, figures = run("mixer", None, "--t-start", str(T_START))
    assert_fails(result, figures, "SIGNOFF_DIR")


def test_mixer_without_t_start(tmp_path, mixer_runs):
    folder = mixer_folder(tmp_path, mixer_runs, "gain3.txt", "short3.txt", "short2p7.txt")
    result, figures = run("mixer", folder)
    assert_fails(result, figures, "--t-start")


# core

CORE_LO = 5.25e9
CORE_IF = 50e6
CORE_START = 10e-9


def test_core_gain(tmp_path):
    t = uneven_time(CORE_START + 1 / CORE_IF + 0.5e-9, 1e-12, 3e-12, seed=14)
    settling = np.where(t < CORE_START, 3.0, 1.0)
    rf_diff = 8.9e-3 * np.sin(2 * np.pi * F_RF * t) + 2e-3 * np.cos(2 * np.pi * CORE_LO * t)
    out_diff = (settling * 2.5 * 8.9e-3 * np.cos(2 * np.pi * CORE_IF * t + 1.0)
                - 4e-3 + 0.03 * np.cos(2 * np.pi * 2 * CORE_LO * t))
    write_table(tmp_path / "core.txt", {
        "time": t,
        "v(rf_p)": 0.45 + rf_diff / 2,
        "v(rf_n)": 0.45 - rf_diff / 2,
        "v(out_p)": 0.83 + out_diff / 2,
        "v(out_n)": 0.83 - out_diff / 2,
    })

    # a beat of 2.5 times the rf amplitude is 7.959 dB
    result, figures = run("core", tmp_path, "--t-start", str(CORE_START))
    assert result.returncode == 0, result.stderr
    assert figures == {"gain_db": pytest.approx(7.9588, abs=0.02)}


def test_core_missing_file(tmp_path):
    result, figures = run("core", tmp_path, "--t-start", str(CORE_START))
    assert_fails(result, figures, "core.txt", "no such file")


@pytest.mark.parametrize("line, text, fragment", [
    (2, "Error: measure gain failed", "core.txt:3"),
    (2, " 1.0e-12 4.6e-01 4.4e-01 inf 8.2e-01", "non-finite"),
    (0, " time v(rf_p) v(rf_n) v(out_p)", "no column v(out_n)"),
])
def test_core_garbled(tmp_path, line, text, fragment):
    path = tmp_path / "core.txt"
    write_table(path, SHORT)
    garble(path, line, text)
    result, figures = run("core", tmp_path, "--t-start", "0")
    assert_fails(result, figures, fragment)


def test_core_window_past_data(tmp_path):
    write_table(tmp_path / "core.txt", SHORT)
    result, figures = run("core", tmp_path, "--t-start", "0")
    assert_fails(result, figures, "core.txt", "outside the data")


# feedthrough

def test_feedthrough_known_leak(tmp_path):
    t = uneven_time(30e-9, 2e-12, 6e-12, seed=13)
    start = np.where(t < 10e-9, 4.0, 1.0)
    write_table(tmp_path / "feedthrough.txt", {
        "time": t,
        "v(rf_p)": start * 6e-3 * np.sin(2 * np.pi * F_LO * t + 0.5),
        "v(rf_n)": -start * 2e-3 * np.sin(2 * np.pi * F_LO * t + 0.6)
                   + 5e-4 * np.sin(2 * np.pi * 2 * F_LO * t),
    })

    # (36 + 4) uV^2 / 100 ohm into 0.25 V^2 / 200 ohm is -34.949 dB
    result, figures = run("feedthrough", tmp_path, "--lo-amplitude", "0.5",
                          "--t-start", "10e-9", "--periods", "100")
    assert result.returncode == 0, result.stderr
    assert figures == {"lo_rf_db": pytest.approx(-34.949, abs=0.02)}


def test_feedthrough_missing_column(tmp_path):
    write_table(tmp_path / "feedthrough.txt", {"time": SHORT["time"], "v(rf_p)": SHORT["v(rf_p)"]})
    result, figures = run("feedthrough", tmp_path, "--lo-amplitude", "0.5", "--t-start", "0")
    assert_fails(result, figures, "feedthrough.txt", "no column v(rf_n)")


# dac

def dac_columns(step_error, order):
    codes = np.arange(64)
    levels = 37.8e-3 - 1.2e-3 * codes - np.where(codes >= 32, step_error * 1.2e-3, 0.0)
    mismatch = 8e-3
    columns = {
        "code": codes,
        "va_p": 0.80 + (levels + mismatch) / 2,
        "va_n": 0.80 - (levels + mismatch) / 2,
        "vb_p": 0.81 + (levels - mismatch) / 2,
        "vb_n": 0.81 - (levels - mismatch) / 2,
    }
    return {name: values[order] for name, values in columns.items()}


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
def test_dac_figures(tmp_path, order):
    write_table(tmp_path / "dac.txt", dac_columns(0.4, order))
    result, figures = run("dac", tmp_path)
    assert result.returncode == 0, result.stderr

    # one step of 1.4 LSB between codes 31 and 32
    span = 63.4 * 1.2
    assert figures["lsb_mv"] == pytest.approx(span / 63, rel=1e-5)
    assert figures["range_mv"] == pytest.approx(-span, rel=1e-5)
    assert figures["dnl_max_lsb"] == pytest.approx(1.4 * 63 / 63.4 - 1, abs=1e-4)


def test_dac_missing_code(tmp_path):
    write_table(tmp_path / "dac.txt", dac_columns(0.0, np.arange(64) != 17))
    result, figures = run("dac", tmp_path)
    assert_fails(result, figures, "dac.txt", "codes are not exactly 0 to 63")


def test_dac_missing_file(tmp_path):
    result, figures = run("dac", tmp_path)
    assert_fails(result, figures, "dac.txt", "no such file")


# trim

def test_trim_offsets():
    result, figures = run("trim", CASES / "post_trim")
    assert result.returncode == 0, result.stderr
    assert figures == {"offset_mv": pytest.approx(1.9), "offset_raw_mv": pytest.approx(-7.0),
                       "held_cm_mv": pytest.approx(806.6)}


@pytest.mark.parametrize("case, fragment", [
    ("post_trim_missing_key", "no key rb_n"),
    ("post_trim_text", "'0.8101V' is not a number"),
    ("post_trim_nan", "non-finite"),
])
def test_trim_garbled(case, fragment):
    result, figures = run("trim", CASES / case)
    assert_fails(result, figures, "trim.txt", fragment)


def test_trim_missing_file(tmp_path):
    result, figures = run("trim", tmp_path)
    assert_fails(result, figures, "trim.txt", "no such file")


# search

def test_search_offset(tmp_path):
    lines = (CASES / "post_trim" / "trim.txt").read_text().splitlines()
    (tmp_path / "search.txt").write_text("\n".join(line for line in lines if line[0] in "v") + "\n")
    result, figures = run("search", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures == {"offset_mv": pytest.approx(1.9)}


def test_search_missing_key(tmp_path):
    (tmp_path / "search.txt").write_text("va_p 0.8012\nva_n 0.8030\nvb_p 0.8101\n")
    result, figures = run("search", tmp_path)
    assert_fails(result, figures, "search.txt", "no key vb_n")


def test_search_missing_file(tmp_path):
    result, figures = run("search", tmp_path)
    assert_fails(result, figures, "search.txt", "no such file")


def test_unknown_bench(tmp_path):
    result, figures = run("nosuch", tmp_path)
    assert_fails(result, figures, "invalid choice")
