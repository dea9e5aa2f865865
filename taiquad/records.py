"""Records too long for CI, run on the Verilog-A model with the parameters of one model bench run."""

import argparse
import math
import re
import shutil
import sys
from pathlib import Path

from taiquad import measure
from taiquad.measure import MeasureError
from taiquad.model_bench import F_LO_SHORT, Bench, BenchError, alter_state, control_sources

PARAMETER = re.compile(r"^parameter_([a-z_]+) = (\S+)$", re.MULTILINE)
NAMES = ["g_in", "c_in", "gm", "i_limit", "switch_gain", "r_load", "c_out", "i_out",
         "i_offset", "i_steer", "i_step", "i_supply"]

# available power of a differential source of 50 ohm a side, amplitude a a side: a^2 / 200
LEVELS_DBM = range(-40, -3, 2)


def amplitude(level_dbm):
    return math.sqrt(200 * 10 ** (level_dbm / 10) * 1e-3)


def read_parameters(run):
    path = run / "command.log"
    found = dict(PARAMETER.findall(measure.read_text(path)))
    missing = [name for name in NAMES if name not in found]
    if missing:
        raise MeasureError(f"{path}: no parameter {', '.join(missing)}")
    return {name: measure.parse_value(f"{path}: parameter_{name}", found[name]) for name in NAMES}


def trim_deck(bench, parameters):
    values = " ".join(f"{key}={value:.9g}" for key, value in parameters.items())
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

* baseband stage
xcl_p out_p 0 cap_cmim w=25.8u l=25.8u
xcl_n out_n 0 cap_cmim w=25.8u l=25.8u
xrbb out_p out_n 0 rppd w=0.5u l=19.2u

{control_sources("a", 32, bench.vdd)}
ntaiquad vdd 0 rf_p rf_n lo_p lo_n out_p out_n lo_enable clamp_p clamp_n code0 code1 code2 code3 code4 code5 taiquad_model
.model taiquad_model taiquad {values}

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
