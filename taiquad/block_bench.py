import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from taiquad.measure import MeasureError, parse_value, read_text

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# the lines that the sign-off header replaces
DROPPED = re.compile(r"^\s*\.(lib|include|temp|option\s+seed)\b", re.IGNORECASE)
PARAMETERS = re.compile(r"^\s*\.param\s+(.*)$", re.IGNORECASE)

DESCRIPTION = """\
Runs the comparator's hand-run block bench at a sign-off corner, as the command
of a sign-off bench. The block bench sets its own models, temperature and a
1.2 V supply, so it is rewritten into $SIGNOFF_DIR/run.sp: its .lib, .include,
.temp and seed lines give way to $SIGNOFF_HEADER, $SIGNOFF_NETLIST and the
kit's standard cells, the supply parameter becomes {vdd} and the input common
mode {vdd - COMMON_DROP}, the mixer's output level at that supply.

Figures, printed as 'name = number':
  trip_swap_low_mv, trip_swap_high_mv   trip points with swap low and high, mV
  residual_after_swap_mv                their mean, mV
  failures                              wrong decisions of both pattern runs
  worst_delay_ps                        longest strobe to decision delay, ps
  energy_pj                             supply energy of one decision, pJ
  common_v                              input common mode of the run, V

ngspice's output goes to $SIGNOFF_DIR/run.log. A failed simulation or a
missing figure prints an error on stderr and exits non-zero.
"""

FIGURE_KEYS = {
    "trip_swap_low_mv", "trip_swap_high_mv", "residual_after_swap_mv",
    "failures", "worst_delay_ps", "energy_pj",
}


def rewrite(deck, header, netlist, stdcells, common_drop):
    """The block bench with the corner's header, cells and supply in place."""
    lines = deck.splitlines()
    if not lines:
        raise MeasureError("the block bench is empty")

    body = []
    replaced = 0
    for line in lines[1:]:
        if DROPPED.match(line):
            continue
        match = PARAMETERS.match(line)
        if match and re.search(r"\bsupply\s*=", match.group(1)):
            names = sorted(re.findall(r"(\w+)\s*=", match.group(1)))
            if names != ["common", "supply"]:
                raise MeasureError(f"unexpected parameter line '{line.strip()}'")
            line = f".param supply={{vdd}} common={{vdd - {common_drop}}}"
            replaced += 1
        body.append(line)
    if replaced != 1:
        raise MeasureError(f"{replaced} lines set the supply, expected exactly 1")

    head = [lines[0], f".include {header}", f".include {netlist}", f".include {stdcells}"]
    return "\n".join(head + body) + "\n"


def figures(log):
    """Figures from the echo lines of the block bench."""
    found = {}
    failures = []
    delays = []
    for line in log.splitlines():
        words = line.split()
        if len(words) == 6 and words[0] == "trip_swap_low_mv":
            for key, field in zip(words[0::2], words[1::2]):
                found[key] = parse_value(key, field)
        elif len(words) == 6 and words[0] == "swap" and words[2:5:2] == ["failures", "worst_delay_ps"]:
            failures.append(parse_value("failures", words[3]))
            delays.append(parse_value("worst_delay_ps", words[5]))
        elif len(words) == 6 and words[0] == "precharge_current" and words[4] == "energy_pj":
            found["energy_pj"] = parse_value("energy_pj", words[5])

    if len(failures) != 2:
        raise MeasureError(f"{len(failures)} pattern runs in the log, expected 2")
    found["failures"] = sum(failures)
    found["worst_delay_ps"] = max(delays)

    missing = sorted(FIGURE_KEYS - found.keys())
    if missing:
        raise MeasureError(f"no {', '.join(missing)} in the log")
    return found


def _environment(name):
    value = os.environ.get(name)
    if not value:
        raise MeasureError(f"${name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m taiquad.block_bench", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("deck", help="the block bench, for example benches/blocks/comparator_tb.sp")
    parser.add_argument("--common-drop", type=float, default=0.38,
                        help="input common mode below the supply, V (default 0.38)")
    options = parser.parse_args(argv)

    try:
        folder = Path(_environment("SIGNOFF_DIR"))
        vdd = parse_value("SIGNOFF_VDD", _environment("SIGNOFF_VDD"))
        stdcells = Path(_environment("PDK_ROOT")) / STDCELLS
        deck = rewrite(read_text(options.deck), _environment("SIGNOFF_HEADER"),
                       _environment("SIGNOFF_NETLIST"), stdcells, options.common_drop)
        (folder / "run.sp").write_text(deck)

        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                    stdout=log, stderr=subprocess.STDOUT)
        text = read_text(folder / "run.log")
        errors = [line for line in text.splitlines() if line.lstrip().lower().startswith("error")]
        if result.returncode != 0 or errors:
            first = errors[0].strip() if errors else f"exit status {result.returncode}"
            raise MeasureError(f"ngspice failed ({first}); see {folder / 'run.log'}")
        found = figures(text)
    except MeasureError as error:
        print(f"block_bench: {error}", file=sys.stderr)
        return 1

    found["common_v"] = vdd - options.common_drop
    for name in sorted(found):
        print(f"{name} = {found[name]:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
