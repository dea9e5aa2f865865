import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from taiquad.measure import MeasureError, parse_number, read_text

CONFIDENCE = 0.95
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
RUN_FOLDER = re.compile(r"^(\S+)_sample_(\d+)$")

DESCRIPTION = """\
Yield of the rows with mismatch samples in a sign-off run, with its one-sided
95 % Clopper-Pearson lower confidence bound.

RESULT is a signoff run or signoff sim output folder, its report.json or its
spec/values.csv. Limits come from the [[spec]] rows of CONFIG and the files it
includes. A sample is met when its value lies within the row's min and max.
Rows judged on a statistic (sigma, mean) are listed without a yield. With
--samples N, a sample that gave no value counts as missed.

Once one run of a row fails, sign-off writes no value of that row into
values.csv. For a RESULT folder, a sampled row with no value there is then read
from each sample run's post.log (spec/BENCH/CORNER_sample_N/post.log, lines
"figure = value"), and a note says so; a run with no post.log or no such line
gave no value.

Prints one line for each row and corner, for example
  offset ss_cold: 40 of 40 samples met (at most 3 mV), yield at least 92.8 %
A missing or garbled input prints an error on stderr and exits non-zero.
"""


def binomial_upper_tail(successes, trials, probability):
    """P(X >= successes) for X binomial with the given trials and probability."""
    if successes <= 0:
        return 1.0
    if probability <= 0:
        return 0.0
    if probability >= 1:
        return 1.0
    total = 0.0
    for count in range(successes, trials + 1):
        log_term = (math.lgamma(trials + 1) - math.lgamma(count + 1) - math.lgamma(trials - count + 1)
                    + count * math.log(probability) + (trials - count) * math.log1p(-probability))
        total += math.exp(log_term)
    return min(total, 1.0)


def lower_bound(successes, trials, confidence=CONFIDENCE):
    """One-sided Clopper-Pearson lower bound on the success probability."""
    if trials < 1 or not 0 <= successes <= trials:
        raise MeasureError(f"{successes} of {trials} is not a count of successes")
    if not 0 < confidence < 1:
        raise MeasureError(f"confidence {confidence} is not between 0 and 1")
    if successes == 0:
        return 0.0

    # the tail rises with the probability, so bisect for tail = 1 - confidence
    alpha = 1 - confidence
    low, high = 0.0, 1.0
    for _ in range(100):
        middle = (low + high) / 2
        if binomial_upper_tail(successes, trials, middle) < alpha:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def load_rows(config):
    """The [[spec]] rows of a configuration and its includes, by name."""
    rows = {}
    pending = [Path(config)]
    seen = set()
    while pending:
        path = pending.pop()
        if path in seen:
            continue
        seen.add(path)
        try:
            data = tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise MeasureError(f"{path}: {error}") from None
        include = data.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def values_path(result):
    result = Path(result)
    if result.is_dir():
        return result / "spec" / "values.csv"
    if result.name == "report.json":
        try:
            json.loads(read_text(result))
        except json.JSONDecodeError as error:
            raise MeasureError(f"{result}: not a report ({error.msg})") from None
        return result.parent / "spec" / "values.csv"
    return result


def read_samples(path):
    """{(row, corner): [value, ...]} of the sampled runs in a values.csv."""
    text = read_text(path)
    reader = csv.reader(text.splitlines())
    header = next(reader, None)
    if header != COLUMNS:
        raise MeasureError(f"{path}: header is {header}, expected {','.join(COLUMNS)}")

    samples = {}
    for number, fields in enumerate(reader, 2):
        if len(fields) != len(COLUMNS):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
        row, where, field = fields[:3]
        match = SAMPLE.match(where)
        if not match:
            continue
        value = parse_number(path, number, field)
        samples.setdefault((row, match.group(1)), []).append(value)
    return samples


def read_run_folders(result, rows, known):
    """{(row, corner): [value, ...]} from each sample run's post.log, for sampled rows not in known."""
    spec = Path(result) / "spec"
    samples = {}
    for name, row in sorted(rows.items()):
        bench, dot, figure = row.get("figure", "").partition(".")
        if "samples" not in row or not dot or any(key[0] == name for key in known):
            continue
        for folder in sorted((spec / bench).glob("*_sample_*")):
            match = RUN_FOLDER.match(folder.name)
            if not match or not folder.is_dir():
                continue
            values = samples.setdefault((name, match.group(1)), [])
            log = folder / "post.log"
            if not log.is_file():
                continue
            for number, line in enumerate(read_text(log).splitlines(), 1):
                key, equals, field = line.partition("=")
                if equals and key.strip() == figure:
                    values.append(parse_number(log, number, field.strip()))
                    break
    return samples


def _limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}{unit}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}{unit}")
    return ", ".join(parts)


def report(samples, rows, expected=None):
    """One line for each row and corner; a sample short of expected counts as missed."""
    lines = []
    for (name, corner), values in sorted(samples.items()):
        if name not in rows:
            raise MeasureError(f"row {name} is not in the configuration")
        row = rows[name]
        trials = len(values) if expected is None else expected
        if len(values) > trials:
            raise MeasureError(f"{name} {corner}: {len(values)} samples, expected {trials}")
        if "statistic" in row or ("min" not in row and "max" not in row):
            lines.append(f"{name} {corner}: {len(values)} samples, judged on "
                         f"{row.get('statistic', 'no limit')}, no yield")
            continue
        met = sum(1 for value in values
                  if value >= row.get("min", -math.inf) and value <= row.get("max", math.inf))
        bound = 100 * lower_bound(met, trials)
        absent = trials - len(values)
        note = f", {absent} gave no value" if absent else ""
        lines.append(f"{name} {corner}: {met} of {trials} samples met ({_limit_text(row)}{note}), "
                     f"yield at least {bound:.1f} %")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m taiquad.yield_bound", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("result", metavar="RESULT")
    parser.add_argument("--config", required=True, metavar="CONFIG")
    parser.add_argument("--samples", type=int, metavar="N",
                        help="samples run for each row and corner; those with no value count as missed")
    options = parser.parse_args(argv)

    try:
        rows = load_rows(options.config)
        samples = read_samples(values_path(options.result))
        notes = []
        if Path(options.result).is_dir():
            found = read_run_folders(options.result, rows, samples)
            for name in sorted({key[0] for key in found}):
                notes.append(f"note: {name}: values.csv holds no value, so the values are read from each sample run's post.log")
            samples.update(found)
        if not samples:
            raise MeasureError(f"{options.result}: no row with samples")
        lines = notes + report(samples, rows, options.samples)
    except MeasureError as error:
        print(f"yield: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
