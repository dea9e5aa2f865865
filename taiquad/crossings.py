import argparse
import csv
import math
import re
import sys
from pathlib import Path

from taiquad.measure import MeasureError, read_text

# what a deck, its post step or a command bench prints as a figure; ngspice's own
# measure lines pad the equals sign with more spaces and are left out
FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)$")
LOGS = ["run.log", "post.log", "command.log"]

DESCRIPTION = """\
Gathers the figures of `signoff sim` runs into one table of the crossings.

Each FOLDER is the --out folder of a signoff sim run. Every run folder
FOLDER/spec/BENCH/CORNER is read, and each line 'name = number' of its run.log,
post.log or command.log is a figure. The rows that sign-off judged are copied
from FOLDER/spec/table.md as they stand.

Writes OUT/crossings.rst (figure tables, one column a corner, then the judged
rows), OUT/crossings.csv (bench, corner, figure, value) and prints the first.
A run that left no figure reads 'failed'; it is listed on stderr and the exit
status is 1. A folder without spec/ is an error.
"""


def figures_of(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, field = match.groups()
        try:
            value = float(field)
        except ValueError:
            continue
        if math.isfinite(value):
            found[name] = value
    return found


def gather(folders):
    """{bench: {corner: {figure: value}}} and the judged rows of every folder."""
    benches = {}
    rows = []
    for folder in folders:
        spec = Path(folder) / "spec"
        if not spec.is_dir():
            raise MeasureError(f"{folder}: no spec folder, not a signoff sim output")
        for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
            corners = benches.setdefault(bench.name, {})
            for run in sorted(path for path in bench.iterdir() if path.is_dir()):
                found = {}
                for log in LOGS:
                    if (run / log).is_file():
                        found.update(figures_of(read_text(run / log)))
                corners[run.name] = found
        table = spec / "table.md"
        if table.is_file():
            rows += [line for line in read_text(table).splitlines()[2:] if line.startswith("|")]
    return benches, rows


def _format(value):
    return f"{value:.4g}"


def rst_table(benches, corners):
    lines = []
    failed = []
    for bench, runs in benches.items():
        names = sorted({name for found in runs.values() for name in found})
        order = [corner for corner in corners if corner in runs]
        order += sorted(corner for corner in runs if corner not in corners)
        lines += [bench, "~" * len(bench), "", ".. list-table::", "   :header-rows: 1", ""]
        lines += ["   * - Figure"] + [f"     - {corner}" for corner in order]
        for corner in order:
            if not runs[corner]:
                failed.append(f"{bench} {corner}")
        for name in names or ["(none)"]:
            lines.append(f"   * - {name}")
            for corner in order:
                found = runs[corner]
                if not found:
                    cell = "failed"
                elif name in found:
                    cell = _format(found[name])
                else:
                    cell = "missing"
                lines.append(f"     - {cell}")
        lines.append("")
    return lines, failed


def rows_table(rows):
    if not rows:
        return []
    lines = ["Judged rows", "~~~~~~~~~~~", "", ".. list-table::", "   :header-rows: 1", ""]
    header = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
    lines += ["   * - " + header[0]] + [f"     - {cell}" for cell in header[1:]]
    for row in rows:
        cells = [cell.strip() for cell in row.strip().strip("|").split("|")]
        lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m taiquad.crossings", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folders", nargs="+", metavar="FOLDER")
    parser.add_argument("--corners", default="", help="column order, with commas between corners")
    parser.add_argument("--out", required=True, help="folder for crossings.rst and crossings.csv")
    options = parser.parse_args(argv)
    corners = [corner for corner in options.corners.split(",") if corner]

    try:
        benches, rows = gather(options.folders)
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    if not benches:
        print("crossings: no runs in " + " ".join(options.folders), file=sys.stderr)
        return 1

    lines, failed = rst_table(benches, corners)
    text = "\n".join(lines + rows_table(rows))
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "crossings.rst").write_text(text)
    with open(out / "crossings.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["bench", "corner", "figure", "value"])
        for bench, runs in benches.items():
            for corner, found in runs.items():
                for name, value in sorted(found.items()):
                    writer.writerow([bench, corner, name, repr(value)])

    print(text)
    for run in failed:
        print(f"crossings: {run} left no figure", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
