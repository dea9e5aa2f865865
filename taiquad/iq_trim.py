"""Gain and phase trim of the I/Q pair, a sign-off command bench.

The codes are found at 27 C and 1.2 V on the corner's process and held at the
corner's own supply and temperature. The trim steps come from two short decks,
the LO path alone for the phase step and one branch's output network for the
gain step. The pair runs at mid codes, both codes are derived from its errors
together, and the pair runs again at the picked codes, with the branch macro
beside it where the run has no mismatch.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

from taiquad import iq, measure
from taiquad.decks import KIT_OSDI
from taiquad.measure import MeasureError
from taiquad.post import LO_CHAIN, PAIR_WAVEFORMS, BRANCH_WAVEFORMS

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"

TRIM_TEMP = 27
TRIM_VDD = 1.2
T_START = 10e-9
PHASE_MAGNITUDES = 32
PHASE_SIGN = 32
GAIN_MAGNITUDES = 16
GAIN_SIGN = 16

# A phase code turns the beat's phase about 1.15 times as far as it turns the
# LO fundamental at the quad gates, and each dB of LO swing it takes from a
# branch takes about 0.41 dB from that branch's gain (iq bench of
# sweeps/pair.toml at tt, phase codes 0, 8 and 40).
PHASE_AT_OUTPUT = 1.15
GAIN_PER_SWING = 0.41

PRINTED = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$", re.MULTILINE)
INCLUDE = re.compile(r"^\.include\s+(\S+)\s*$", re.MULTILINE | re.IGNORECASE)


class BenchError(Exception):
    pass


def header_at(text, temp, vdd):
    """The corner's header with its temperature and supply set to temp and vdd."""
    lines, found = [], set()
    for line in text.splitlines():
        if re.match(r"^\.temp\s", line, re.IGNORECASE):
            line, _ = f".temp {temp:g}", found.add("temp")
        elif re.match(r"^\.param\s+vdd\s*=", line, re.IGNORECASE):
            line, _ = f".param vdd={vdd:g}", found.add("vdd")
        lines.append(line)
    missing = {"temp", "vdd"} - found
    if missing:
        raise BenchError(f"the header sets no {', '.join(sorted(missing))}")
    return "\n".join(lines) + "\n"


def expand(path, text=None):
    """A bench deck's body with its bench includes inlined and its circuit includes made absolute.

    The leaf blocks come from the sign-off netlist, so only the levels above
    them are included, as the decks do.
    """
    text = path.read_text() if text is None else text

    def include(match):
        target = (path.parent / match.group(1)).resolve()
        if not target.exists():
            raise BenchError(f"{path.name} includes {match.group(1)}, which does not exist")
        if target.parent == BENCHES:
            return expand(target)
        return f".include {target}"

    body = text.split("\n", 1)[1] if path.suffix == ".sp" else text
    body = re.sub(r"^\.end\s*$", "", body, flags=re.MULTILINE | re.IGNORECASE)
    return INCLUDE.sub(include, body)


def set_param(body, name, value):
    pattern = re.compile(rf"^\.param\s+{name}\s*=.*$", re.MULTILINE)
    if not pattern.search(body):
        raise BenchError(f"the deck has no .param {name}")
    return pattern.sub(f".param {name}={value}", body)


class Runner:
    def __init__(self, folder, netlist):
        self.folder = folder
        self.netlist = netlist
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
        self.cells = kit / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
        lines += [f"osdi {kit / 'libs.tech' / 'ngspice' / 'osdi' / name}" for name in KIT_OSDI]
        (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
        self.defined = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))

    def run(self, name, header, body, expected):
        header_path = self.folder / f"{name}.header.spice"
        header_path.write_text(header)
        path = self.folder / f"{name}.sp"
        # the netlist's own blocks stand in for the decks' copies, as in a plain sign-off deck
        body = re.sub(r"^\.include\s+\S*/circuits/(\w+)\.sp\s*$",
                      lambda match: "" if match.group(1) in self.defined else match.group(0),
                      body, flags=re.MULTILINE)
        path.write_text(f"taiquad iq_trim: {name}\n.include {header_path}\n.include {self.netlist}\n"
                        f".include {self.cells}\n{body}\n.end\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        result = subprocess.run(["ngspice", "-b", path.name], cwd=self.folder, env=environment,
                                capture_output=True, text=True)
        log = self.folder / f"{name}.log"
        log.write_text(result.stdout + result.stderr)
        if result.returncode != 0:
            raise BenchError(f"ngspice stopped on {path.name} with exit code {result.returncode}; see {log}")
        if re.search(r"^\s*error", result.stdout, re.IGNORECASE | re.MULTILINE):
            raise BenchError(f"ngspice reported an error on {path.name}; see {log}")
        printed = {key: measure.parse_value(str(log), value) for key, value in PRINTED.findall(result.stdout)}
        missing = [key for key in expected if key not in printed]
        if missing:
            raise BenchError(f"{path.name} printed no {', '.join(missing)}; see {log}")
        return printed


def gain_losses(bit_losses):
    """Loss in dB of each magnitude, from the loss of each bit alone; the bits' conductances add."""
    conductance = [10 ** (loss / 20) - 1 for loss in bit_losses]
    losses = []
    for magnitude in range(GAIN_MAGNITUDES):
        total = sum(g for bit, g in enumerate(conductance) if magnitude >> bit & 1)
        losses.append(20 * math.log10(1 + total))
    return losses


def pick_codes(before, phase_step, swing_step, losses):
    """Phase and gain codes, both in sign-magnitude, from the mid-code errors and the trim steps.

    phase_step is the change of the quad gates' quadrature error for each step
    of the signed phase code (the magnitude, negative with the sign bit low),
    degrees, and swing_step the change of the delayed branch's gate swing, dB.
    A phase code moves the delayed branch's gain too, which the gain code takes up.
    """
    if phase_step == 0:
        raise BenchError("the phase step is zero")
    error = before["narrow_phase_error_deg"]
    signed = round(-error / (before["quadrature_sense"] * phase_step * PHASE_AT_OUTPUT))
    signed = max(1 - PHASE_MAGNITUDES, min(PHASE_MAGNITUDES - 1, signed))
    phase_code = PHASE_SIGN + signed if signed > 0 else -signed

    gain_error = before["narrow_gain_error_db"] - signed * swing_step * GAIN_PER_SWING
    magnitude = min(range(GAIN_MAGNITUDES), key=lambda m: abs(abs(gain_error) - losses[m]))
    sign = GAIN_SIGN if gain_error < 0 else 0
    return phase_code, (sign + magnitude if magnitude else 0), gain_error


def pair_figures(folder, name, branch):
    names = PAIR_WAVEFORMS + [column for level in LO_CHAIN.values() for column in level]
    if branch:
        names += BRANCH_WAVEFORMS
    path = folder / f"{name}.txt"
    table = measure.read_table(path, names, scale="time")
    figures = iq.analyse(table, T_START, LO_CHAIN)
    error, ratio = iq.lo_quadrature(table, T_START, LO_CHAIN["lo_gate_i"], LO_CHAIN["lo_gate_q"])
    figures["lo_gate_quad_error_deg"] = error
    figures["lo_gate_ratio_db"] = ratio
    if branch:
        iq.branch_offsets(figures, iq.branch_gains(table, T_START))
    return figures


def pair_body(phase_code, gain_code, branch, name):
    path = BENCHES / "iq.sp"
    body = path.read_text()
    body = set_param(body, "phase_code", phase_code)
    body = set_param(body, "gain_code", gain_code)
    if not branch:
        for line in (r"^\.include\s+\S*macro_beside\.inc\s*$", r"^\.save v\(rfb_p\).*$", r"^\+ v\(rfb_p\).*$"):
            body, count = re.subn(line, "", body, flags=re.MULTILINE)
            if count != 1:
                raise BenchError(f"benches/iq.sp has {count} lines of the branch beside the pair like {line}")
    return expand(path, body).replace("iq.txt", f"{name}.txt")


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(arguments)
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
        os.environ["PDK_ROOT"]
    except KeyError as error:
        print(f"error: {error.args[0]} is not set", file=sys.stderr)
        return 2

    mismatch = "_mismatch" in header
    runner = Runner(folder, netlist)
    try:
        trim_header = header_at(header, TRIM_TEMP, TRIM_VDD)
        corner_header = header_at(header, temp, vdd)

        lo_path = runner.run("lo_step", trim_header, expand(BENCHES / "lo_step.sp"),
                             ["phase_step_deg", "swing_step_db"])
        gain_step = runner.run("gain_step", trim_header, expand(BENCHES / "gain_step.sp"),
                               [f"gain_b{bit}_5mhz_db" for bit in range(4)])
        losses = gain_losses([abs(gain_step[f"gain_b{bit}_5mhz_db"]) for bit in range(4)])

        runner.run("pair_mid", trim_header, pair_body(0, 0, False, "pair_mid"), ["idd_ma"])
        before = pair_figures(folder, "pair_mid", False)
        phase_code, gain_code, gain_target = pick_codes(
            before, lo_path["phase_step_deg"], lo_path["swing_step_db"], losses)

        branch = not mismatch
        picked = runner.run("pair_picked", corner_header, pair_body(phase_code, gain_code, branch, "pair_picked"),
                            ["idd_ma"])
        after = pair_figures(folder, "pair_picked", branch)
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"phase_step_deg = {lo_path['phase_step_deg']:.6g}")
    print(f"swing_step_db = {lo_path['swing_step_db']:.6g}")
    print(f"gain_lsb_db = {losses[1]:.6g}")
    print(f"gain_range_db = {losses[-1]:.6g}")
    for key in ("image_rejection_db", "narrow_gain_error_db", "narrow_phase_error_deg", "quad_error_deg",
                "baseband_phase_deg", "lo_gate_quad_error_deg"):
        print(f"{key.replace('_db', '_before_db').replace('_deg', '_before_deg')} = {before[key]:.6g}")
    print(f"phase_code = {phase_code}")
    print(f"gain_code = {gain_code}")
    print(f"gain_target_db = {gain_target:.6g}")
    print(f"idd_ma = {picked['idd_ma']:.6g}")
    for key, value in after.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
