"""Records too long for CI, run on the Verilog-A model with the parameters of one model bench run."""

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

from taiquad import decks, measure
from taiquad.measure import MeasureError
from taiquad.model_bench import (F_LO_SHORT, PARAMETERS, Bench, BenchError, alter_state, control_sources,
                                  model_instance)

PARAMETER = re.compile(r"^parameter_([a-z_]+) = (\S+)$", re.MULTILINE)

# available power of a differential source of 50 ohm a side, amplitude a a side: a^2 / 200
LEVELS_DBM = range(-40, -3, 2)


def amplitude(level_dbm):
    return math.sqrt(200 * 10 ** (level_dbm / 10) * 1e-3)


def read_parameters(run):
    path = run / "command.log"
    found = dict(PARAMETER.findall(measure.read_text(path)))
    missing = [name for name in PARAMETERS if name not in found]
    if missing:
        raise MeasureError(f"{path}: no parameter {', '.join(missing)}")
    return {name: measure.parse_value(f"{path}: parameter_{name}", found[name]) for name in PARAMETERS}


def trim_deck(bench, parameters):
    lines = []
    for state in ("a", "b"):
        for code in range(64):
            lines += [alter_state(state, code, bench.vdd), "op", "let held = v(out_p) - v(out_n)",
                      f'echo "held_{state}_{code} = $&held"']
    sweep = "\n".join(lines)
    return f"""taiquad records: trim transfer of the verilog-a model in each held state
.include {bench.header}

vdd vdd 0 {{vdd}}
rs_rf_p rf_p 0 50
rs_rf_n rf_n 0 50
rs_lo_p lo_p 0 50
rs_lo_n lo_n 0 50

{decks.stage()}

{control_sources("a", 32, bench.vdd)}
{model_instance(parameters)}

.control
set num_threads=1
{sweep}
.endc
.end
"""


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="run folder of the model bench (spec/model/CORNER)")
    parser.add_argument("--out", type=Path, required=True, help="folder for the decks and records")
    parser.add_argument("--vdd", type=float, default=1.2)
    options = parser.parse_args(arguments)
    options.run = options.run.resolve()

    try:
        parameters = read_parameters(options.run)
        options.out.mkdir(parents=True, exist_ok=True)
        for name in ("taiquad.osdi", ".spiceinit", "header.spice"):
            shutil.copy(options.run / name, options.out / name)
        (options.out / ".spiceinit").write_text(
            (options.out / ".spiceinit").read_text().replace(str(options.run / "taiquad.osdi"),
                                                            str(options.out.resolve() / "taiquad.osdi")))
        bench = Bench(options.out.resolve(), options.out.resolve() / "header.spice", None, options.vdd)

        rows = ["level_dbm,gain_db"]
        for level in LEVELS_DBM:
            gain = bench.model_gain(parameters, F_LO_SHORT, amplitude(level), f"compression_{-level}")
            rows.append(f"{level},{gain:.4f}")
            print(f"model gain {gain:.3f} dB at {level} dBm")
        (options.out / "compression.csv").write_text("\n".join(rows) + "\n")

        held = bench.run("trim", trim_deck(bench, parameters),
                         [f"held_{state}_{code}" for state in "ab" for code in range(64)])
        rows = ["code,held_mv"]
        for code in range(64):
            rows.append(f"{code},{1e3 * (held[f'held_a_{code}'] + held[f'held_b_{code}']) / 2:.5f}")
        (options.out / "trim.csv").write_text("\n".join(rows) + "\n")
        print(f"model trim step {1e3 * (held['held_a_63'] - held['held_a_0']) / 63:.4f} mV")
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
