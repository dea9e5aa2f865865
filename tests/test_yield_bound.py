import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from taiquad.measure import MeasureError
from taiquad.yield_bound import lower_bound

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "tests/cases/yield/config.toml"


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "taiquad.yield_bound", *arguments],
                          cwd=ROOT, capture_output=True, text=True, timeout=60)


def write_values(folder, offsets, gains=(), extra=()):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    for corner, values in offsets.items():
        lines += [f"offset,{corner} sample {k},{value},mV,schematic" for k, value in enumerate(values, 1)]
    lines.append('offset_untrimmed,"tt, sigma of 40 samples",1.61,mV,schematic')
    lines += [f"gain_sampled,ff_hot sample {k},{value},dB,schematic" for k, value in enumerate(gains, 1)]
    lines.append("gain,tt,8.9,dB,schematic")
    lines += list(extra)
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


def test_all_met_of_40():
    assert 100 * lower_bound(40, 40) == pytest.approx(92.78, abs=0.01)
    assert lower_bound(40, 40) == pytest.approx(0.05 ** (1 / 40), rel=1e-9)


def test_none_met():
    assert lower_bound(0, 40) == 0.0
    assert lower_bound(0, 1) == 0.0


def test_one_missed():
    # (1 - p)^2 = 0.95 for one of two, and -39 p^40 + 40 p^39 = 0.05 for 39 of 40
    assert lower_bound(1, 2) == pytest.approx(1 - 0.95 ** 0.5, rel=1e-9)
    roots = np.roots([-39, 40] + [0] * 38 + [-0.05])
    expected = [root.real for root in roots if abs(root.imag) < 1e-9 and 0 < root.real < 1]
    assert lower_bound(39, 40) == pytest.approx(expected[0], rel=1e-9)
    assert lower_bound(39, 40) < lower_bound(40, 40)
    assert lower_bound(199, 200) > lower_bound(39, 40)


def test_impossible_counts():
    for successes, trials in [(41, 40), (-1, 40), (0, 0)]:
        with pytest.raises(MeasureError):
            lower_bound(successes, trials)


def test_report_counts_each_row_and_corner(tmp_path):
    rng = np.random.default_rng(3)
    tt = rng.uniform(0.01, 2.9, 40).round(4)
    ss_cold = rng.uniform(0.01, 2.9, 40).round(4)
    ss_cold[16] = 3.2
    folder = write_values(tmp_path, {"tt": tt, "ss_cold": ss_cold}, gains=[6.4, 5.9, 7.1])

    result = run(str(folder), "--config", CONFIG)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "offset tt: 40 of 40 samples met (at most 3 mV), yield at least 92.8 %" in lines
    assert "offset ss_cold: 39 of 40 samples met (at most 3 mV), yield at least 88.7 %" in lines
    assert "gain_sampled ff_hot: 2 of 3 samples met (at least 6 dB), yield at least 13.5 %" in lines
    assert not any(line.startswith(("gain ", "offset_untrimmed")) for line in lines)


def test_report_through_report_json(tmp_path):
    folder = write_values(tmp_path, {"ss_cold": [0.5, 3.5]})
    (folder / "report.json").write_text('{"verdict": "FAIL"}')
    result = run(str(folder / "report.json"), "--config", CONFIG)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "offset ss_cold: 1 of 2 samples met (at most 3 mV), yield at least 2.5 %"]


@pytest.mark.parametrize("extra", [
    ["offset,tt sample 41,1.2e-3x,mV,schematic"],
    ["offset,tt sample 41,nan,mV,schematic"],
    ["offset,tt sample 41,1.0,mV"],
    ["unknown_row,tt sample 1,1.0,mV,schematic"],
])
def test_garbled_values_fail(tmp_path, extra):
    folder = write_values(tmp_path, {"tt": [0.5, 1.0]}, extra=extra)
    result = run(str(folder), "--config", CONFIG)
    assert result.returncode == 1
    assert result.stdout == ""
    assert result.stderr.startswith("yield: ")


def test_wrong_header_missing_file_and_garbled_report(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text("row;where;value\noffset;tt sample 1;1.0\n")
    assert run(str(values), "--config", CONFIG).returncode == 1
    assert run(str(tmp_path / "absent"), "--config", CONFIG).returncode == 1
    folder = write_values(tmp_path / "run", {"tt": [0.5, 1.0]})
    (folder / "report.json").write_text('{"verdict": ')
    assert run(str(folder / "report.json"), "--config", CONFIG).returncode == 1


def test_no_samples_fails(tmp_path):
    folder = write_values(tmp_path, {})
    result = run(str(folder), "--config", CONFIG)
    assert result.returncode == 1
    assert "no row with samples" in result.stderr


def test_samples_without_value_count_as_missed(tmp_path):
    folder = write_values(tmp_path, {"ss_cold": [0.5] * 38})
    result = run(str(folder), "--config", CONFIG, "--samples", "40")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "offset ss_cold: 38 of 40 samples met (at most 3 mV, 2 gave no value), yield at least 85.1 %"]
    assert run(str(folder), "--config", CONFIG, "--samples", "37").returncode == 1


def write_sample_runs(folder, logs):
    """spec/trim/CORNER_sample_N/post.log for each (corner, n): text, None for a run with no post.log"""
    for (corner, number), text in logs.items():
        run_folder = folder / "spec" / "trim" / f"{corner}_sample_{number}"
        run_folder.mkdir(parents=True)
        if text is not None:
            (run_folder / "post.log").write_text(text)


def test_failed_run_values_read_from_post_logs(tmp_path):
    # sign-off leaves values.csv without the row once a run fails
    folder = write_values(tmp_path, {})
    write_sample_runs(folder, {
        ("ss_cold", 1): "offset_mv = 0.5\noffset_raw_mv = -1.2\n",
        ("ss_cold", 2): "offset_mv = 3.5\n",
        ("ss_cold", 3): None,
    })
    result = run(str(folder), "--config", CONFIG, "--samples", "3")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "offset ss_cold: 1 of 3 samples met (at most 3 mV, 1 gave no value), yield at least 1.7 %" in lines
    assert any(line.startswith("note: offset: values.csv holds no value") for line in lines)


def test_values_csv_wins_over_post_logs(tmp_path):
    folder = write_values(tmp_path, {"tt": [0.5, 1.0]})
    write_sample_runs(folder, {("tt", 1): "offset_mv = 9.0\n", ("tt", 2): "offset_mv = 9.0\n"})
    result = run(str(folder), "--config", CONFIG)
    assert result.returncode == 0, result.stderr
    assert "offset tt: 2 of 2 samples met (at most 3 mV), yield at least 22.4 %" in result.stdout.splitlines()
    assert "note: offset:" not in result.stdout


def test_garbled_post_log_fails(tmp_path):
    folder = write_values(tmp_path, {})
    write_sample_runs(folder, {("ss_cold", 1): "offset_mv = fast\n"})
    result = run(str(folder), "--config", CONFIG, "--samples", "1")
    assert result.returncode == 1
    assert "post.log" in result.stderr
