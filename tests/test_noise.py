import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

F_RF = 5.3e9
F_LO = 5.25e9
F_IF = 50e6
T_START = 10e-9
GAIN = 2.5
GM_X = 0.025
CONVERSION = GAIN / GM_X

# one unit is the source's own node x density, and the output density of one unit
SOURCE_SIDE = 1e-22
UNIT = 2 * CONVERSION**2 * 2 * SOURCE_SIDE

SOURCE_P = "rs_rf_p"
SOURCE_N = "rs_rf_n"
TERM_P = "n.xdut.xcore.xrt_p.nr1"
TERM_N = "n.xdut.xcore.xrt_n.nr1"
GM_P = "n.xdut.xcore.xgm_p.nsg13_lv_nmos"
BLEED_P = "n.xdut.xcore.xbl_p.nsg13_lv_pmos"
QUAD_1 = "n.xdut.xcore.xq1.nsg13_lv_nmos"
LOAD_P = "n.xdut.xcore.xrl_p.nr1"
DUMMY = "n.xdut.xcore.xdummy.nr1"
DAC = "n.xdut.xdac.xs5.nsg13_lv_pmos"

CORE = """* schematic core in short
.subckt core vdd vss rf_p rf_n gate_p gate_n out_p out_n vg_gm vb_bleed
xrt_p g_p vg_gm vss rppd w=4u l=0.5u
xrt_n g_n vg_gm vss rppd w=4u l=0.5u
xgm_p x_p g_p vss vss sg13_lv_nmos w=96u l=0.13u ng=16   $ comment
xbl_p x_p vb_bleed
+ vdd vdd sg13_lv_pmos w=84u l=0.3u ng=12
xq1 out_p gate_p x_p vss sg13_lv_nmos w=48u l=0.13u ng=8
xrl_p vdd out_p vss rppd w=4u l=4.6u
xdummy vss vss vss rppd w=4u l=0.5u
xcc_p rf_p g_p cap_cmim w=36u l=36u
.ends core
.subckt bias vdd vss
xrl_p vdd vss vss rppd w=1u l=1u
.ends bias
"""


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


def share_of(notes, name):
    pattern = re.compile(rf"noise: {re.escape(name)} ([0-9.]+) % of the output noise")
    for note in notes:
        match = pattern.fullmatch(note)
        if match:
            return float(match.group(1))
    raise AssertionError(f"no share of {name} in {notes}")


def assert_fails(result, figures, *fragments):
    assert result.returncode != 0
    assert figures == {}
    assert result.stdout == ""
    for fragment in fragments:
        assert fragment in result.stderr


# synthetic run folder, densities given as squared values

def write_noise(path, densities, frequency, parts=None):
    parts = parts or {}
    spectrum = math.sqrt(sum(densities.values()))
    lines = [f"frequency = {frequency:.15e}", f"inoise_spectrum = {spectrum / GAIN:.15e}"]
    for name, density in densities.items():
        lines.append(f"onoise_{name} = {math.sqrt(density):.15e}")
        for suffix, part in parts.get(name, []):
            lines.append(f"onoise_{name}{suffix} = {part:.15e}")
    lines.append(f"onoise_spectrum = {spectrum:.15e}")
    path.write_text("\n".join(lines) + "\n")


def write_gain(path, gain, seed=21):
    rng = np.random.default_rng(seed)
    steps = rng.uniform(1e-12, 3e-12, 16000)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    t = t[t <= T_START + 1 / F_IF + 1e-9]
    rf_diff = 8e-3 * np.sin(2 * np.pi * F_RF * t)
    out_diff = gain * 8e-3 * np.cos(2 * np.pi * F_IF * t + 1.0) + 0.05 * np.cos(2 * np.pi * 2 * F_LO * t)
    columns = {
        "time": t,
        "v(rf_p)": 0.65 + rf_diff / 2,
        "v(rf_n)": 0.65 - rf_diff / 2,
        "v(out_p)": 0.86 + out_diff / 2,
        "v(out_n)": 0.86 - out_diff / 2,
    }
    header = "".join(f" {name:<22}" for name in columns)
    np.savetxt(path, np.column_stack(list(columns.values())), fmt="% .15e", header=header, comments="")


def write_quad(path, overdrive=0.2 / math.sqrt(2), lo=0.4, gm_x=GM_X):
    # a window of 0.2 V against a 0.4 V lo: a third of the period balanced
    gm = 1e-3
    path.write_text(f"copy_ids {overdrive * gm / 2:.12g}\ncopy_gm {gm:g}\ngm_x {gm_x:g}\nlo_gate_v {lo:g}\n")


def rf_side(termination=SOURCE_SIDE, **others):
    densities = {SOURCE_P: SOURCE_SIDE, SOURCE_N: SOURCE_SIDE, TERM_P: termination, TERM_N: termination,
                 GM_P: 0.0, BLEED_P: 0.0, QUAD_1: 0.0, LOAD_P: 0.0, DUMMY: 0.0}
    densities.update(others)
    return densities


def baseband(**others):
    densities = {SOURCE_P: 0.0, SOURCE_N: 0.0, TERM_P: 0.0, TERM_N: 0.0, GM_P: 0.0, BLEED_P: 0.0,
                 QUAD_1: 0.0, LOAD_P: 1e-40, DUMMY: 0.0, DAC: 0.0, "xrbb": 0.0}
    densities.update(others)
    return densities


def make_folder(folder, rf=None, balanced=None, state_a=None, state_b=None, gain=GAIN):
    (folder / "cells.spice").write_text(CORE)
    write_noise(folder / "noise_rf.txt", rf or rf_side(), F_RF)
    write_noise(folder / "noise_balanced.txt", balanced or baseband(), 5e6)
    write_noise(folder / "noise_a.txt", state_a or baseband(), 5e6)
    write_noise(folder / "noise_b.txt", state_b or state_a or baseband(), 5e6)
    write_quad(folder / "noise_quad.txt")
    write_gain(folder / "noise_gain.txt", gain)
    return folder


# known answers

def test_matched_termination_alone_is_3db(tmp_path):
    result, figures, notes = run(make_folder(tmp_path))
    assert result.returncode == 0, result.stderr
    assert list(figures) == ["gain_db", "balanced_share", "nf_dsb_db"]
    assert figures["gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=0.01)
    assert figures["balanced_share"] == pytest.approx(1 / 3, abs=1e-6)
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=0.01)
    assert notes[0] == "noise: an estimate from .noise, not a periodic noise analysis"
    assert share_of(notes, "source") == pytest.approx(50.0, abs=0.1)


def test_rf_side_adds_at_node_x(tmp_path):
    rf = rf_side(**{GM_P: 1.5 * SOURCE_SIDE, BLEED_P: 0.5 * SOURCE_SIDE})
    result, figures, notes = run(make_folder(tmp_path, rf=rf))
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)
    assert share_of(notes, "gm") == pytest.approx(25.0, abs=0.1)
    assert share_of(notes, "bleed") == pytest.approx(8.3, abs=0.1)


def test_balanced_state_is_weighted(tmp_path):
    # a third of the period balanced, three units there and none held: one unit
    balanced = baseband(**{QUAD_1: 3 * UNIT})
    result, figures, notes = run(make_folder(tmp_path, balanced=balanced))
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)
    assert share_of(notes, "quad") == pytest.approx(33.3, abs=0.1)


def test_held_states_are_averaged(tmp_path):
    # two thirds of the period held, 1.5 and 0.5 units: one unit
    state_a = baseband(**{DAC: 2.25 * UNIT})
    state_b = baseband(**{DAC: 0.75 * UNIT})
    result, figures, notes = run(make_folder(tmp_path, state_a=state_a, state_b=state_b))
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)
    assert share_of(notes, "dac") == pytest.approx(33.3, abs=0.1)


def test_each_device_counts_at_its_own_frequency(tmp_path):
    # the gm's baseband flicker and the quad's noise at the rf are left out
    rf = rf_side(**{QUAD_1: 50 * SOURCE_SIDE, LOAD_P: 50 * SOURCE_SIDE})
    held = baseband(**{GM_P: 50 * UNIT, BLEED_P: 50 * UNIT, TERM_P: 50 * UNIT, SOURCE_P: 50 * UNIT})
    result, figures, _ = run(make_folder(tmp_path, rf=rf, balanced=held, state_a=held))
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2), abs=0.01)


def test_conversion_follows_the_gain(tmp_path):
    # at half the gain a baseband unit weighs four times as much against the source
    state_a = baseband(**{DAC: 1.5 * UNIT / 4})
    result, figures, _ = run(make_folder(tmp_path, state_a=state_a, gain=GAIN / 2))
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)


def test_sub_contributions_are_not_counted_twice(tmp_path):
    rf = rf_side(**{GM_P: SOURCE_SIDE})
    gm = math.sqrt(SOURCE_SIDE)
    parts = {GM_P: [("_flicker", 0.0), ("_flicker", 0.6 * gm), ("_idid", 0.8 * gm)],
             TERM_P: [("_body thermal noise", 0.6 * gm), ("_end 1 resistance thermal noise", 0.8 * gm)]}
    folder = make_folder(tmp_path)
    write_noise(folder / "noise_rf.txt", rf, F_RF, parts)
    result, figures, _ = run(folder)
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(2.5), abs=0.01)


def test_extracted_core_is_classed_by_its_nets(tmp_path):
    folder = make_folder(tmp_path)
    (folder / "cells.spice").write_text(
        ".subckt core vdd vss rf_p rf_n gate_p gate_n out_p out_n vg_gm vb_bleed\n"
        "X0 x_p g_p vss vss sg13_lv_nmos ad=1.14p pd=6.38u w=6u l=0.13u\n"
        "X1 vdd vb_bleed x_n vdd sg13_lv_pmos ad=1.33p w=7u l=0.3u\n"
        "X2 g_p vg_gm vss rppd l=0.5u w=4u b=0\n"
        "X3 vss vss vss rppd l=0.5u w=4u b=0\n"
        "X4 out_n gate_p x_n vss sg13_lv_nmos w=6u l=0.13u\n"
        "X5 vdd out_p vss rppd l=4.6u w=4u\n"
        ".ends\n")
    rf = {SOURCE_P: SOURCE_SIDE, SOURCE_N: SOURCE_SIDE, "n.xdut.xcore.x2.nr1": 2 * SOURCE_SIDE,
          "n.xdut.xcore.x0.nsg13_lv_nmos": 2 * SOURCE_SIDE, "n.xdut.xcore.x1.nsg13_lv_pmos": 0.0,
          "n.xdut.xcore.x4.nsg13_lv_nmos": 9 * SOURCE_SIDE, "n.xdut.xcore.x3.nr1": 0.0,
          "n.xdut.xcore.x5.nr1": 0.0}
    held = {name: 0.0 for name in rf}
    held["n.xdut.xcore.x5.nr1"] = 1e-40
    for name in ("noise_balanced.txt", "noise_a.txt", "noise_b.txt"):
        write_noise(folder / name, held, 5e6)
    write_noise(folder / "noise_rf.txt", rf, F_RF)
    result, figures, notes = run(folder)
    assert result.returncode == 0, result.stderr
    assert figures["nf_dsb_db"] == pytest.approx(10 * math.log10(3), abs=0.01)
    assert share_of(notes, "termination") == pytest.approx(33.3, abs=0.1)


# missing and garbled inputs

@pytest.mark.parametrize("name", ["noise_rf.txt", "noise_balanced.txt", "noise_a.txt", "noise_b.txt",
                                  "noise_quad.txt", "noise_gain.txt", "cells.spice"])
def test_missing_file(tmp_path, name):
    folder = make_folder(tmp_path)
    (folder / name).unlink()
    result, figures, _ = run(folder)
    assert_fails(result, figures, name, "no such file")


@pytest.mark.parametrize("line, text, fragment", [
    (2, "Error: no such plot named noise2", "noise_b.txt:3: expected 'name = value'"),
    (2, "onoise_rs_rf_p = 1.2e-9V", "'1.2e-9V' is not a number"),
    (3, "onoise_rs_rf_n = nan", "non-finite"),
    (13, "", "no onoise_spectrum"),
    (0, "", "no frequency"),
    (4, "onoise_rs_rf_p = 1e-20", "repeated device rs_rf_p"),
    (5, "onoise_n.xdut.xcore.xrt_n.nr1 = 5e-9", "the devices add up to"),
    (0, "frequency = 1e6", "noise at 1e+06 Hz, expected 5e+06 Hz"),
])
def test_garbled_noise(tmp_path, line, text, fragment):
    folder = make_folder(tmp_path)
    path = folder / "noise_b.txt"
    lines = path.read_text().splitlines()
    lines[line] = text
    path.write_text("\n".join(lines) + "\n")
    result, figures, _ = run(folder)
    assert_fails(result, figures, "noise_b.txt", fragment)


def test_silent_termination_fails(tmp_path):
    result, figures, _ = run(make_folder(tmp_path, rf=rf_side(termination=0.0)))
    assert_fails(result, figures, "noise_rf.txt", "no termination makes noise")


def test_silent_loads_fail(tmp_path):
    result, figures, _ = run(make_folder(tmp_path, state_a=baseband(**{LOAD_P: 0.0})))
    assert_fails(result, figures, "noise_a.txt", "no load makes noise")


def test_source_missing_from_the_rf_run(tmp_path):
    rf = rf_side()
    del rf[SOURCE_N]
    result, figures, _ = run(make_folder(tmp_path, rf=rf))
    assert_fails(result, figures, "noise_rf.txt", "no noise of the source rs_rf_n")


def test_device_not_in_the_core_netlist(tmp_path):
    result, figures, _ = run(make_folder(tmp_path, rf=rf_side(**{"n.xdut.xcore.x99.nr1": 1e-24})))
    assert_fails(result, figures, "device xdut.xcore.x99 is not in the core netlist")


def test_states_with_different_devices(tmp_path):
    state_b = baseband()
    del state_b[DAC]
    result, figures, _ = run(make_folder(tmp_path, state_a=baseband(), state_b=state_b))
    assert_fails(result, figures, "list different devices", "xdut.xdac.xs5")


def test_netlist_without_core(tmp_path):
    folder = make_folder(tmp_path)
    (folder / "cells.spice").write_text(".subckt bias vdd vss\nxr vdd vss vss rppd\n.ends\n")
    result, figures, _ = run(folder)
    assert_fails(result, figures, "cells.spice", "no core subcircuit")


@pytest.mark.parametrize("text, fragment", [
    ("copy_ids 1e-4\ncopy_gm 1e-3\ngm_x 0.025\n", "no key lo_gate_v"),
    ("copy_ids 1e-4\ncopy_gm 0\ngm_x 0.025\nlo_gate_v 0.4\n", "copy_gm is 0"),
    ("copy_ids 1e-4\ncopy_gm 1e-3\ngm_x 0.025\nlo_gate_v 0.4 V\n", "expected 'key value'"),
])
def test_garbled_quad(tmp_path, text, fragment):
    folder = make_folder(tmp_path)
    (folder / "noise_quad.txt").write_text(text)
    result, figures, _ = run(folder)
    assert_fails(result, figures, "noise_quad.txt", fragment)


def test_gain_run_too_short(tmp_path):
    folder = make_folder(tmp_path)
    result, figures, _ = run(folder, "--t-start", "40e-9")
    assert_fails(result, figures, "noise_gain.txt", "outside the data")
