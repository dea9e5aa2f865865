import csv
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = Path("tests/cases/crossings")
CORNERS = "tt,ss_cold_low"


def run(out, *folders):
    return subprocess.run(
        [sys.executable, "-m", "taiquad.crossings", "--corners", CORNERS, "--out", str(out),
         *[str(CASES / folder) for folder in folders]],
        cwd=ROOT, capture_output=True, text=True, timeout=60)


def table_cells(text, bench):
    """{figure: [cell, ...]} of one bench's list-table."""
    lines = text.splitlines()
    start = lines.index(bench)
    cells = {}
    name = None
    for line in lines[start + 2:]:
        if not line.strip():
            if cells:
                break
            continue
        if line.startswith("   * - "):
            name = line[7:]
            cells[name] = []
        elif line.startswith("     - ") and name is not None:
            cells[name].append(line[7:])
    return cells


def test_figures_in_corner_order(tmp_path):
    result = run(tmp_path, "short", "mixer")
    text = (tmp_path / "crossings.rst").read_text()
    assert result.stdout.strip() == text.strip()

    mixer = table_cells(text, "mixer")
    assert mixer["Figure"] == ["tt", "ss_cold_low"]
    assert mixer["gain_db"] == ["8.917", "5.5"]
    assert mixer["idd_ma"] == ["9.397", "8.71"]

    dac = table_cells(text, "dac")
    assert dac["lsb_mv"] == ["1.19", "1.11"]
    assert dac["dnl_max_lsb"] == ["missing", "0.04"]
    assert "vap" not in dac


def test_failed_run_is_marked_and_fails(tmp_path):
    result = run(tmp_path, "short", "mixer")
    assert result.returncode == 1
    assert "bias ss_cold_low left no figure" in result.stderr

    bias = table_cells((tmp_path / "crossings.rst").read_text(), "bias")
    assert bias["gm_ma"] == ["3.21", "failed"]
    assert bias["ref_ua"] == ["50", "failed"]

    comparator = table_cells((tmp_path / "crossings.rst").read_text(), "comparator")
    assert comparator["failures"] == ["0"]
    assert "trip_swap_low_mv" not in comparator


def test_judged_rows_are_copied(tmp_path):
    run(tmp_path, "short", "mixer")
    rows = table_cells((tmp_path / "crossings.rst").read_text(), "Judged rows")
    assert rows["Conversion gain at every corner, core extracted once drawn"] == [
        "at least 6", "5.5", "dB", "ss_cold_low", "5.5", "8.9168", "missed on the schematic"]
    assert rows["Trim step at the differential output"][-1] == "met on the schematic"


def test_csv_lists_every_figure(tmp_path):
    result = run(tmp_path, "mixer")
    assert result.returncode == 0, result.stderr
    with open(tmp_path / "crossings.csv") as handle:
        rows = list(csv.DictReader(handle))
    found = {(row["bench"], row["corner"], row["figure"]): float(row["value"]) for row in rows}
    assert found == {
        ("mixer", "tt", "gain_db"): 8.91681,
        ("mixer", "tt", "idd_ma"): 9.39738,
        ("mixer", "tt", "quad_pair_ma"): 1.32169,
        ("mixer", "ss_cold_low", "gain_db"): 5.5,
        ("mixer", "ss_cold_low", "idd_ma"): 8.71,
        ("mixer", "ss_cold_low", "quad_pair_ma"): 1.16,
    }


def test_folder_without_runs_fails(tmp_path):
    result = run(tmp_path, "absent")
    assert result.returncode == 1
    assert "no spec folder" in result.stderr
    assert not (tmp_path / "crossings.rst").exists()
