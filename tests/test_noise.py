import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

BOLTZMANN = 1.380649e-23
T0 = 290.0
F_RF = 5.3e9
F_LO = 5.25e9
F_IF = 50e6
T_START = 10e-9
GAIN = 2.5

TERM_P = "n.xdut.xcore.xrt_p.nr1"
TERM_N = "n.xdut.xcore.xrt_n.nr1"
GM_P = "n.xdut.xcore.xgm_p.nsg13_lv_nmos"
LOAD_P = "n.xdut.xcore.xrl_p.nr1"


def run(folder, *options):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    result = subprocess.run(
        [sys.executable, "-m", "taiquad.post", "noise", "--dir", str(folder), *options],
        cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    figures = {}
    notes = []
    for line in result.stdout.splitlines():
        if line.startswith("noise: "):
            notes.append(line)
        else:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures, notes


def shares(notes, name):
    pattern = re.compile(rf"noise: {re.escape(name)} ([0-9.]+) % of the output noise(?:, 1/f ([0-9.]+) %)?")
    for note in notes:
        match = pattern.fullmatch(note)
        if match:
            return tuple(float(group) for group in match.groups() if group is not None)
    raise AssertionError(f"no share of {name} in {notes}")


def assert_fails(result, figures, *fragments):
    assert result.returncode != 0
    assert figures == {}
    assert result.stdout == ""
    for fragment in fragments:
        assert fragment in result.stderr


# synthetic run folder

def source_density(gain, r_source=100.0, r_termination=100.0):
    return 2 * gain**2 * 4 * BOLTZMANN * T0 * r_source * (r_termination / (r_source + r_termination)) ** 2


def termination_side(gain, r_termination=100.0):
    # one side's termination seen by a frozen multiplier whose gain squared is
    # the sum over both sidebands
    return math.sqrt(4 * BOLTZMANN * T0 * r_termination / 2 * 2 * gain**2)


def write_noise(path, devices, parts=None, spectrum=None, frequency=5e6):
    parts = parts or {}
    if spectrum is None:
        spectrum = math.sqrt(sum(value**2 for value in devices.values()))
    lines = [f"frequency = {frequency:.15e}", f"inoise_spectrum = {spectrum / GAIN:.15e}"]
    for name, value in devices.items():
        lines.append(f"onoise_{name} = {value:.15e}")
        for suffix, part in parts.get(name, []):
            lines.append(f"onoise_{name}{suffix} = {part:.15e}")
    lines.append(f"onoise_spectrum = {spectrum:.15e}")
    path.write_text("\n".join(lines) + "\n")


def write_gain(path, gain, ripple=0.05, seed=21):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3e-12, 16000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= T_START + 1 / F_IF + 1e-9]
    rf_diff = 8e-3 * np.sin(2 * np.pi * F_RF * t)
    out_diff = gain * 8e-3 * np.cos(2 * np.pi * F_IF * t + 1.0) + ripple * np.cos(2 * np.pi * 2 * F_LO * t)
    columns = {
        "time": t,
        "v(rf_p)": 0.65 + rf_diff / 2,
        "v(rf_n)": 0.65 - rf_diff / 2,
        "v(out_p)": 0.86 + out_diff / 2,
        "v(out_n)": 0.86 - out_diff / 2,
    }
    header = "".join(f" {name:<22}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="% .15e", header=header, comments="")


def write_ports(path, r_source=100.0, r_termination=100.0):
    path.write_text(f"r_source {r_source:g}\nr_termination {r_termination:g}\n")


def termination_only(gain=GAIN):
    side = termination_side(gain)
    return {TERM_P: side, TERM_N: side, GM_P: 0.0, LOAD_P: 1e-12}


def make_folder(folder, state_a, state_b=None, parts=None, gain=GAIN):
    write_noise(folder / "noise_a.txt", state_a, parts)
    write_noise(folder / "noise_b.txt", state_a if state_b is None else state_b, parts)
    write_gain(folder / "noise_gain.txt", gain)
    write_ports(folder / "noise_ports.txt")
    return folder


# known answers

def test_matched_termination_alone_is_3db(tmp_path):
    result, figures, notes = run(make_folder(tmp_path, termination_only()))
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["gain_db", "nf_dsb_db"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=0.01)
    assert abs(figures["nf_dsb_db"] - 3.0) < 0.5
    assert notes[0] == "noise: estimate from .noise with the lo frozen in each state, at 5 MHz"
    assert notes[1] == "noise: conversion gain taken at a 50 MHz beat"


def test_other_element_adds_known_amount(tmp_path):
    devices = termination_only()
    devices[GM_P] = math.sqrt(source_density(GAIN))
    result, figures, notes = run(make_folder(tmp_path, devices))
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)
    assert shares(notes, "source") == pytest.approx((33.3,), abs=0.2)
    assert shares(notes, "xdut.xcore.xgm_p") == pytest.approx((33.3, 0.0), abs=0.2)


def test_states_are_averaged(tmp_path):
    state_a = termination_only()
    state_b = termination_only()
    state_a[GM_P] = math.sqrt(1.5 * source_density(GAIN))
    state_b[GM_P] = math.sqrt(0.5 * source_density(GAIN))
    result, figures, _ = run(make_folder(tmp_path, state_a, state_b))
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)


def test_sub_contributions_are_not_counted_twice(tmp_path):
    devices = termination_only()
    gm = math.sqrt(source_density(GAIN))
    devices[GM_P] = gm
    term = devices[TERM_P]
    parts = {
        GM_P: [("_flicker", 0.0), ("_flicker", 0.6 * gm), ("_idid", 0.8 * gm), ("_rgate", 0.0)],
        TERM_P: [("_body thermal noise", 0.6 * term), ("_body 1/f noise", 0.0),
                 ("_end 1 resistance thermal noise", 0.8 * term / math.sqrt(2)),
                 ("_end 2 resistance thermal noise", 0.8 * term / math.sqrt(2))],
        LOAD_P: [("_body thermal noise", 1e-12)],
    }
    result, figures, notes = run(make_folder(tmp_path, devices, parts=parts))
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)
    assert shares(notes, "xdut.xcore.xgm_p") == pytest.approx((33.3, 12.0), abs=0.2)


def test_unequal_termination_from_ports(tmp_path):
    # a 200 ohm termination alone: F = 1 + R_s / R_t
    folder = make_folder(tmp_path, termination_only())
    side = math.sqrt(4 * BOLTZMANN * T0 * 100.0 * 2 * GAIN**2)
    write_noise(folder / "noise_a.txt", {TERM_P: side, TERM_N: side})
    write_noise(folder / "noise_b.txt", {TERM_P: side, TERM_N: side})
    write_ports(folder / "noise_ports.txt", 100.0, 200.0)
    result, figures, _ = run(folder)
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(1.5), abs=0.01)


def test_termination_deck_with_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not installed")
    deck = shutil.copy(CASES / "noise_termination.sp", tmp_path)
    simulation = subprocess.run([ngspice, "-b", deck], cwd=tmp_path, capture_output=True,
                                text=True, timeout=300)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert "error" not in (simulation.stdout + simulation.stderr).lower()

    result, figures, _ = run(tmp_path, "--termination", "rt_p", "--termination", "rt_n")
    assert result.returncode == 0, result.stderr
    assert abs(figures["nf_dsb_db"] - 3.0) < 0.5
    assert figures["gain_db"] == pytest.approx(20 * math.log10(1.916), abs=0.1)


# missing and garbled inputs

@pytest.mark.parametrize("name", ["noise_a.txt", "noise_b.txt", "noise_ports.txt", "noise_gain.txt"])
def test_missing_file(tmp_path, name):
    folder = make_folder(tmp_path, termination_only())
    (folder / name).unlink()
    result, figures, _ = run(folder)
    assert_fails(result, figures, name, "no such file")


@pytest.mark.parametrize("line, text, fragment", [
    (2, "Error: no such plot named noise2", "noise_b.txt:3: expected 'name = value'"),
    (2, "onoise_n.xdut.xcore.xrt_p.nr1 = 1.2e-9V", "'1.2e-9V' is not a number"),
    (3, "onoise_n.xdut.xcore.xrt_n.nr1 = nan", "non-finite"),
    (6, "", "no onoise_spectrum"),
    (0, "", "no frequency"),
    (3, "onoise_n.xdut.xcore.xrt_p.nr1 = 1e-9", "repeated device n.xdut.xcore.xrt_p.nr1"),
    (4, "onoise_n.xdut.xcore.xgm_p.nsg13_lv_nmos = 5e-9", "the devices add up to"),
    (5, "onoise_n.xdut.xcore.xrl_p.nr1 = 0", "poly resistor xdut.xcore.xrl_p makes no noise"),
    (0, "frequency = 1e6", "noise at 1e+06 Hz, expected 5e+06 Hz"),
])
def test_garbled_noise(tmp_path, line, text, fragment):
    folder = make_folder(tmp_path, termination_only())
    path = folder / "noise_b.txt"
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")
    result, figures, _ = run(folder)
    assert_fails(result, figures, "noise_b.txt", fragment)


def test_empty_noise_file(tmp_path):
    folder = make_folder(tmp_path, termination_only())
    (folder / "noise_a.txt").write_text("")
    result, figures, _ = run(folder)
    assert_fails(result, figures, "noise_a.txt", "no frequency")


def test_states_with_different_devices(tmp_path):
    state_b = termination_only()
    del state_b[GM_P]
    result, figures, _ = run(make_folder(tmp_path, termination_only(), state_b))
    assert_fails(result, figures, "list different devices", GM_P)


def test_termination_not_in_noise(tmp_path):
    folder = make_folder(tmp_path, termination_only())
    result, figures, _ = run(folder, "--termination", "xdut.xcore.xrt_p", "--termination", "xrt_n")
    assert_fails(result, figures, "no noise density for termination xrt_n")


@pytest.mark.parametrize("text, fragment", [
    ("r_source 100\n", "no key r_termination"),
    ("r_source 100\nr_termination 0\n", "r_termination is 0 ohm"),
    ("r_source 100\nr_termination 1e2 ohm\n", "expected 'key value'"),
])
def test_garbled_ports(tmp_path, text, fragment):
    folder = make_folder(tmp_path, termination_only())
    (folder / "noise_ports.txt").write_text(text)
    result, figures, _ = run(folder)
    assert_fails(result, figures, "noise_ports.txt", fragment)


def test_gain_run_too_short(tmp_path):
    folder = make_folder(tmp_path, termination_only())
    result, figures, _ = run(folder, "--t-start", "20e-9")
    assert_fails(result, figures, "noise_gain.txt", "outside the data")


def test_gain_without_beat(tmp_path):
    folder = make_folder(tmp_path, termination_only())
    write_gain(folder / "noise_gain.txt", 0.0, ripple=0.0)
    result, figures, _ = run(folder)
    assert_fails(result, figures, "noise_gain.txt", "no 5e+07 Hz component at the output")
