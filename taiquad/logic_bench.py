"""Self-checking bench of the search logic around the Verilog-A models of the macro and the comparator."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from taiquad import decks, measure
from taiquad.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_search.sv"
MACRO_MODEL = ROOT / "models" / "taiquad.va"
COMPARATOR_MODEL = ROOT / "models" / "comparator.va"
RESET_BENCH = ROOT / "benches" / "logic" / "reset_tb.sv"

VDD = 1.2
PERIOD_NS = 5.0
STEP = 0.9e-3
R_LOAD = 310.0
I_OUT = 1.2e-3
MID_SCALE = 32

# a run starts in reset and raises cal_start at this sample unless a case says otherwise
RESET_RELEASE = 2
START = 6

OUTPUTS = ["cal_done", "trim_code", "lo_enable", "clamp_p", "clamp_n", "swap",
           "sample_a", "sample_b", "share", "strobe"]
HELD = ("trim_code", "lo_enable", "clamp_p", "clamp_n", "swap")
RESET_VALUES = {"cal_done": 0, "trim_code": MID_SCALE, "lo_enable": 1, "clamp_p": 0, "clamp_n": 0,
                "swap": 0, "sample_a": 0, "sample_b": 0, "share": 0, "strobe": 0}


class BenchError(Exception):
    pass


# logic ports

def ports(text):
    """Single-bit pins of the module's ports, inputs then outputs, each bus MSB first."""
    inputs, outputs = [], []
    for direction, msb, lsb, name in re.findall(
        r"^\s*(input|output)\s+logic\s*(?:\[(\d+):(\d+)\])?\s*(\w+)", text, re.MULTILINE
    ):
        if msb:
            bits = [f"{name}{index}" for index in range(int(msb), int(lsb) - 1, -1)]
        else:
            bits = [name]
        (inputs if direction == "input" else outputs).extend(bits)
    if not inputs or not outputs:
        raise BenchError("no ports found in the logic")
    return inputs, outputs


def clock_counts(text):
    found = {name: int(value) for name, value in
             re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", text)}
    needed = ["SETTLE_CLOCKS", "SAMPLE_CLOCKS", "SHARE_CLOCKS", "STROBE_CLOCKS", "RECOVERY_CLOCKS"]
    missing = [name for name in needed if name not in found]
    if missing:
        raise BenchError(f"the logic declares no {', '.join(missing)}")
    return found


def analog_pin(pin):
    return re.sub(r"^trim_code", "code", pin)


# known answers

@dataclass
class Analog:
    """Held-state offset, state split, comparator offset and injection, all in trim steps."""
    offset: float = 0.0
    split: float = 0.0
    comparator: float = 0.0
    injection: float = 0.0

    # The model's currents lower out_p against out_n, and out_p rises with the code as in the
    # transistor dac, so the currents are negative for a positive offset.
    def macro_parameters(self):
        i_step = -STEP / R_LOAD
        return {"r_load": R_LOAD, "i_out": I_OUT, "i_offset": self.offset * i_step,
                "i_steer": self.split * i_step, "i_step": i_step}

    def comparator_parameters(self):
        return {"offset": self.comparator * STEP, "injection": self.injection * STEP}

    def held(self, code, state):
        """out_p - out_n in trim steps, state a or b."""
        return code - MID_SCALE + self.offset + (self.split if state == "a" else -self.split)

    def decision(self, code, swapped):
        sign = -1.0 if swapped else 1.0
        shared = sign * (self.held(code, "a") + self.held(code, "b")) / 2
        return shared + self.injection + self.comparator > 0


def ideal_code(analog):
    return min(max(int(np.floor(MID_SCALE - analog.offset + 0.5)), 0), 63)


def predicted_search(analog):
    """Trial codes of every decision, the dummy first, and the codes of both passes."""
    trials = [MID_SCALE]
    codes = []
    for swapped in (False, True):
        code = 0
        for bit in range(5, -1, -1):
            trial = code | 1 << bit
            trials.append(trial)
            high = analog.decision(trial, swapped) != swapped
            if not high:
                code = trial
        codes.append(code)
    return trials, codes, (codes[0] + codes[1] + 1) >> 1


# stimuli

def sample_time(index):
    return index * PERIOD_NS


def input_time(index):
    """Inputs change 1 ns after a sample, 1.5 ns ahead of the next clock edge."""
    return sample_time(index) + 1.0


@dataclass
class Case:
    name: str
    analog: Analog = field(default_factory=Analog)
    clocks: int = 0
    changes: dict = field(default_factory=dict)
    verify: object = None

    def set(self, pin, index, level):
        self.changes.setdefault(pin, []).append((index, level))

    def set_bus(self, name, width, index, value):
        for bit in range(width):
            self.set(f"{name}{bit}", index, value >> bit & 1)


def pwl(changes, initial):
    points = [(0.0, initial)]
    level = initial
    for index, new in sorted(changes):
        if new == level:
            continue
        start = input_time(index)
        points += [(start, level), (start + 0.05, new)]
        level = new
    return " ".join(f"{time:g}n {value * VDD:g}" for time, value in points)


def deck(case, inputs, outputs):
    initial = {pin: 0 for pin in inputs}
    initial["rst_n"] = 0
    changes = {pin: list(case.changes.get(pin, [])) for pin in inputs}
    changes["rst_n"].insert(0, (RESET_RELEASE, 1))
    unknown = sorted(set(case.changes) - set(inputs))
    if unknown:
        raise BenchError(f"{case.name}: no logic input {', '.join(unknown)}")

    sources = [f"vclk clk 0 pulse(0 {VDD:g} 2.5n 50p 50p 2.45n {PERIOD_NS:g}n)"]
    for pin in inputs:
        if pin in ("clk", "decision"):
            continue
        sources.append(f"v_{pin} {pin} 0 pwl({pwl(changes[pin], initial[pin])})")

    analog_out = [analog_pin(pin) for pin in outputs]
    macro = " ".join(f"{key}={value:.9g}" for key, value in case.analog.macro_parameters().items())
    comparator = " ".join(f"{key}={value:.9g}" for key, value in case.analog.comparator_parameters().items())
    saved = analog_out + ["decision", "out_p", "out_n"]
    stop = sample_time(case.clocks) + 0.5

    return f"""taiquad logic: {case.name}

.param vdd={VDD:g}
vdd vdd 0 {{vdd}}
{chr(10).join(sources)}

* rf idle behind 50 ohm, lo still
rrf_p rf_p 0 50
rrf_n rf_n 0 50
vlo_p lo_p 0 0
vlo_n lo_n 0 0

* the logic as the transistor benches wire it; ngspice lowercases the image path, so it is a
* relative one to the image linked into the run folder
{decks.logic("trim_search.vvp")}

* macro and comparator models
nmacro vdd 0 rf_p rf_n lo_p lo_n out_p out_n lo_enable clamp_p clamp_n code0 code1 code2 code3 code4 code5 macro_model
.model macro_model taiquad {macro}
ncomparator vdd 0 out_p out_n swap sample_a sample_b share strobe decision comparator_model
.model comparator_model comparator {comparator}

* output on a 0.5 ns grid, enough for levels read mid-cycle
.option interp
.save {" ".join(f"v({node})" for node in saved)}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=9
tran 0.5n {stop:g}n 0 50p
wrdata trace.txt {" ".join(f"v({node})" for node in saved)}
.endc
.end
"""


# traces

def level(value):
    if value < 0.3 * VDD:
        return 0
    if value > 0.7 * VDD:
        return 1
    return None


class Trace:
    """Logic levels of the outputs, read at the middle of every clock cycle or at any time."""

    def __init__(self, table, outputs, clocks):
        self.times = table["time"]
        if self.times[-1] < sample_time(clocks) * 1e-9 - 1e-12:
            raise MeasureError(f"trace ends at {self.times[-1]:g} s, before sample {clocks}")
        self.table = table
        self.outputs = outputs
        self.clocks = clocks
        self.samples = [self.at(sample_time(index)) for index in range(clocks + 1)]
        self.difference = [self.output_difference(sample_time(index)) for index in range(clocks + 1)]

    def value(self, column, time):
        return float(np.interp(time * 1e-9, self.times, self.table[column]))

    def output_difference(self, time):
        return (self.value("v(out_p)", time) - self.value("v(out_n)", time)) / STEP

    def at(self, time):
        bits = {pin: level(self.value(f"v({analog_pin(pin)})", time)) for pin in self.outputs}
        row = {"decision": level(self.value("v(decision)", time))}
        for name in OUTPUTS:
            if name == "trim_code":
                code = [bits[f"trim_code{bit}"] for bit in range(6)]
                row[name] = None if None in code else sum(value << bit for bit, value in enumerate(code))
            else:
                row[name] = bits[name]
        return row

    def __getitem__(self, index):
        return self.samples[index]

    def rows(self):
        return self.samples


def read_trace(path, outputs, clocks):
    columns = [f"v({analog_pin(pin)})" for pin in outputs] + ["v(decision)", "v(out_p)", "v(out_n)"]
    return Trace(measure.read_table(path, columns, scale="time"), outputs, clocks)


def first_rise(rows, name, start):
    for index in range(max(start, 1), len(rows)):
        if rows[index][name] == 1 and rows[index - 1][name] == 0:
            return index
    return None


def sequence_faults(rows, first, last, settle, recovery, steady=HELD):
    """Rules of the held states and the comparator controls, checked on every sample."""
    faults = []
    stable = 0
    enabled = 0
    share_done = False
    for index in range(first, last + 1):
        now, was = rows[index], rows[index - 1]
        if None in now.values():
            faults.append((index, "unknown output"))
            continue
        if None in was.values():
            continue

        if now["lo_enable"] and (now["clamp_p"] or now["clamp_n"]):
            faults.append((index, "clamp held with lo_enable high"))
        if now["clamp_p"] and now["clamp_n"]:
            faults.append((index, "both clamps held"))
        if now["lo_enable"] and not was["lo_enable"] and (was["clamp_p"] or was["clamp_n"]):
            faults.append((index, "lo_enable rose as a clamp released"))
        if ((now["clamp_p"] and not was["clamp_p"]) or (now["clamp_n"] and not was["clamp_n"])) and was["lo_enable"]:
            faults.append((index, "clamp rose as lo_enable fell"))

        if now["sample_a"] and not (now["clamp_p"] and not now["clamp_n"]):
            faults.append((index, "sample_a outside state a"))
        if now["sample_b"] and not (now["clamp_n"] and not now["clamp_p"]):
            faults.append((index, "sample_b outside state b"))
        if now["sample_a"] and now["sample_b"]:
            faults.append((index, "both samples open"))
        if was["sample_a"] and not (now["clamp_p"] and not now["clamp_n"]):
            faults.append((index, "state a left as sample_a fell"))
        if was["sample_b"] and not (now["clamp_n"] and not now["clamp_p"]):
            faults.append((index, "state b left as sample_b fell"))

        held = [now[name] for name in steady]
        held_before = [was[name] for name in steady]
        stable = stable + 1 if held == held_before else 1
        if (was["sample_a"] and not now["sample_a"]) or (was["sample_b"] and not now["sample_b"]):
            if stable - 1 < settle:
                faults.append((index, f"sample closed after {stable - 1} settled clocks"))

        if now["share"] and (now["sample_a"] or now["sample_b"] or was["sample_a"] or was["sample_b"]):
            faults.append((index, "share overlaps a sample"))
        if was["share"] and not now["share"]:
            share_done = True
        if now["strobe"] and not was["strobe"]:
            if now["share"] or was["share"] or not share_done:
                faults.append((index, "strobe without a finished share"))
            share_done = False
        if now["swap"] != was["swap"] and (now["share"] or was["sample_a"] or was["sample_b"] or was["share"]):
            faults.append((index, "swap moved while sampling or sharing"))

        if now["decision"] != was["decision"] and not now["strobe"]:
            faults.append((index, "decision moved between strobes"))

        enabled = enabled + 1 if now["lo_enable"] else 0
        if now["cal_done"] and enabled <= recovery:
            faults.append((index, f"cal_done {enabled - 1} clocks after lo_enable rose"))
    return faults


# checks

class Report:
    def __init__(self, echo=False):
        self.lines = []
        self.echo = echo

    def check(self, case, check, passed, detail):
        line = f"{'PASS' if passed else 'FAIL'} {case} {check}: {detail}"
        self.lines.append(line)
        if self.echo:
            print(line, flush=True)

    @property
    def checks(self):
        return len(self.lines)


def decision_clocks(timing):
    return 2 * (timing["SETTLE_CLOCKS"] + 1) + timing["SHARE_CLOCKS"] + 1 + timing["STROBE_CLOCKS"]


def search_clocks(timing):
    """Clocks from the cal_start edge to lo_enable rising and to cal_done rising."""
    release = 5 + 13 * decision_clocks(timing)
    return release, release + timing["RECOVERY_CLOCKS"]


def pass_code(trial, decision, swapped):
    high = decision != swapped
    return trial & ~(trial & -trial) if high else trial


def check_search(report, name, trace, start, analog, timing, overridden=False):
    """A search from a cal_start edge just after sample start, samples counted from there."""
    rows = trace.rows()
    release_after, done_after = search_clocks(timing)
    last = min(start + done_after + 20, trace.clocks)

    strobes = [index for index in range(start + 1, last + 1)
               if rows[index]["strobe"] == 1 and rows[index - 1]["strobe"] == 0]
    release = first_rise(rows, "lo_enable", start + 1)
    done = first_rise(rows, "cal_done", start + 1)
    report.check(name, "length", release == start + release_after and done == start + done_after,
                 f"lo_enable rose {None if release is None else release - start} and cal_done "
                 f"{None if done is None else done - start} clocks after cal_start, "
                 f"expected {release_after} and {done_after}")

    swaps = [rows[index]["swap"] for index in strobes]
    codes = [rows[index]["trim_code"] for index in strobes]
    expected_swaps = [0] * 7 + [1] * 6
    report.check(name, "decisions", swaps == expected_swaps and (overridden or codes[:1] == [MID_SCALE]),
                 f"{len(strobes)} strobes, swap {''.join(str(value) for value in swaps)}, "
                 f"first at code {codes[0] if codes else None}")
    if overridden:
        return

    trials, passes, final = predicted_search(analog)
    decisions = [rows[index]["decision"] for index in strobes]
    found = [None, None]
    if len(strobes) == 13 and None not in codes + decisions:
        found = [pass_code(codes[6], decisions[6], 0), pass_code(codes[12], decisions[12], 1)]
    report.check(name, "passes", codes == trials and found == passes,
                 f"pass codes {found[0]} and {found[1]}, expected {passes[0]} and {passes[1]}")

    picked = rows[done]["trim_code"] if done is not None else None
    ideal = ideal_code(analog)
    report.check(name, "code", picked == final and abs(picked - ideal) <= 1,
                 f"code {picked}, expected {final}, ideal {ideal} from offset {analog.offset:+.2f} steps")


def check_sequence(report, name, trace, skip, timing, steady=HELD):
    rows = trace.rows()
    first = RESET_RELEASE + 2
    skipped = set(skip)
    faults = [(index, text) for index, text in
              sequence_faults(rows, first, trace.clocks, timing["SETTLE_CLOCKS"], timing["RECOVERY_CLOCKS"], steady)
              if index not in skipped]
    shown = "; ".join(f"{text} at sample {index}" for index, text in faults[:3])
    report.check(name, "sequence", not faults,
                 f"{trace.clocks - first + 1} clocks, {len(faults)} faults" + (f" ({shown})" if shown else ""))


def matches(row, expected):
    return all(row[key] == value for key, value in expected.items())


# cases

def search_case(name, analog, timing):
    _, done_after = search_clocks(timing)
    case = Case(name, analog, START + done_after + 20)
    case.set("cal_start", START, 1)

    def verify(report, trace):
        check_search(report, name, trace, START, analog, timing)
        check_sequence(report, name, trace, [], timing)

    case.verify = verify
    return case


def restart_case(timing):
    """cal_start falls and rises again in the dummy decision, the first pass and the second."""
    name = "start_again"
    analog = Analog(offset=-9.6, split=4.0, comparator=2.05)
    _, done_after = search_clocks(timing)
    case = Case(name, analog, START + done_after + 60)
    for after, level in ((0, 1), (7, 0), (11, 1), (29, 0), (59, 1), (99, 0), (149, 1)):
        case.set("cal_start", START + after, level)

    def verify(report, trace):
        check_search(report, name, trace, START, analog, timing)
        rows = trace.rows()[START + done_after:]
        idle = all(row["cal_done"] == 1 and row["lo_enable"] == 1 and row["strobe"] == 0 for row in rows)
        report.check(name, "no_restart", idle, f"{len(rows)} clocks after cal_done with cal_start held high")
        check_sequence(report, name, trace, [], timing)

    case.verify = verify
    return case


def reset_case(timing):
    """Reset asserted once in every phase of a search, then a whole search."""
    name = "reset"
    analog = Analog(offset=7.4, split=-5.0, comparator=-2.95)
    settle, share = timing["SETTLE_CLOCKS"], timing["SHARE_CLOCKS"]
    decision = decision_clocks(timing)
    release_after, done_after = search_clocks(timing)
    reception = {"lo_enable": 1, "clamp_p": 0, "clamp_n": 0, "sample_a": 0, "sample_b": 0, "share": 0, "strobe": 0}

    # clocks after the cal_start edge at which reset is asserted, and what the outputs show there
    first = 4
    pass_one = first + 3 * decision
    pass_two = first + 9 * decision
    phases = [
        ("synchronizer", 1, reception),
        ("open", 3, {"lo_enable": 0, "clamp_p": 0, "clamp_n": 0}),
        ("dummy_hold_a", first + 1, {"clamp_p": 1, "sample_a": 0, "swap": 0}),
        ("dummy_sample_b", first + 2 * settle, {"clamp_n": 1, "sample_b": 1, "swap": 0}),
        ("dummy_share", first + 2 * settle + 2, {"share": 1, "swap": 0}),
        ("dummy_strobe", first + 2 * settle + 3 + share, {"strobe": 1, "swap": 0, "trim_code": MID_SCALE}),
        ("first_pass_sample_a", pass_one + settle - 1, {"clamp_p": 1, "sample_a": 1, "swap": 0}),
        ("second_pass_sample_b", pass_two + 2 * settle, {"clamp_n": 1, "sample_b": 1, "swap": 1}),
        ("last_strobe", first + 13 * decision - 1, {"strobe": 1, "swap": 1}),
        ("release", release_after - 1, {"lo_enable": 0, "clamp_p": 0, "clamp_n": 0, "swap": 0}),
        ("recovery", release_after + 5, {"lo_enable": 1, "cal_done": 0}),
        ("calibrated", done_after + 4, {"lo_enable": 1, "cal_done": 1}),
    ]

    case = Case(name, analog)
    start = START
    plan = []
    for phase, after, shown in phases:
        asserted = start + after
        case.set("cal_start", start, 1)
        case.set("cal_start", asserted, 0)
        case.set("rst_n", asserted, 0)
        case.set("rst_n", asserted + 3, 1)
        plan.append((phase, start, asserted, shown))
        start = asserted + 6
    case.set("cal_start", start, 1)
    case.clocks = start + done_after + 20

    def verify(report, trace):
        rows = trace.rows()
        for phase, begun, asserted, shown in plan:
            reached = matches(rows[asserted], shown)

            # reset is asynchronous, so the outputs are read again before the next clock edge
            at_once = matches(trace.at(input_time(asserted) + 1.0), RESET_VALUES)
            during = at_once and all(matches(rows[index], RESET_VALUES) for index in range(asserted + 1, asserted + 4))
            after = all(matches(rows[index], RESET_VALUES) for index in range(asserted + 4, asserted + 8))
            report.check(f"reset_{phase}", "reset_values", reached and during and after,
                         f"reset {asserted - begun} clocks after cal_start, phase "
                         f"{'reached' if reached else 'missed'}, outputs "
                         f"{'at' if during and after else 'off'} their reset values during and after it")
        check_search(report, name, trace, start, analog, timing)
        skip = [index for _, _, asserted, _ in plan for index in range(asserted + 1, asserted + 5)]
        check_sequence(report, name, trace, skip, timing)

    case.verify = verify
    return case


def override_case(timing):
    name = "override"
    analog = Analog(offset=-3.6, split=2.0, comparator=1.05)
    _, done_after = search_clocks(timing)
    case = Case(name, analog)
    settings = [(START - 3, 17), (START + 40, 45), (START + 120, 0), (START + 190, 63), (START + done_after + 10, 21)]
    case.set("test_override", START - 3, 1)
    for index, code in settings:
        case.set_bus("test_code", 6, index, code)
    case.set("cal_start", START, 1)
    released = START + done_after + 20
    case.set("test_override", released, 0)
    case.clocks = released + 10

    def verify(report, trace):
        rows = trace.rows()
        wrong = []
        for index in range(START - 2, released + 1):
            code = [value for changed, value in settings if changed < index][-1]
            if rows[index]["trim_code"] != code:
                wrong.append((index, rows[index]["trim_code"], code))
        shown = "; ".join(f"{found} for {code} at sample {index}" for index, found, code in wrong[:3])
        report.check(name, "follows_test_code", not wrong,
                     f"{released - START + 3} clocks, codes 17, 45, 0, 63, 21" + (f", wrong: {shown}" if shown else ""))
        after = [rows[index]["trim_code"] for index in range(released + 1, trace.clocks + 1)]
        report.check(name, "release", None not in after and len(set(after)) == 1 and after[0] != 21,
                     f"trim_code {after[0] if after else None} after test_override fell")
        check_search(report, name, trace, START, analog, timing, overridden=True)

        # test_code moves the dac inside the held states, so only the logic's own outputs must settle
        check_sequence(report, name, trace, [], timing, HELD[1:])

    case.verify = verify
    return case


def hold_case(timing):
    """test_hold through every setting, before and after a search, and ignored during one."""
    name = "hold"
    analog = Analog(offset=5.4, split=6.0, comparator=-1.05)
    dwell = timing["RECOVERY_CLOCKS"] + 8
    _, done_after = search_clocks(timing)
    sequence = [1, 2, 1, 0, 2, 3, 0]
    case = Case(name, analog)

    segments = []
    index = START
    for calibrated in (False, True):
        for hold in sequence:
            case.set_bus("test_hold", 2, index, hold)
            segments.append((calibrated, hold, index))
            index += dwell
        if not calibrated:
            search_start = index
            case.set("cal_start", search_start, 1)
            case.set_bus("test_hold", 2, search_start + 20, 2)
            case.set_bus("test_hold", 2, search_start + 100, 0)
            index += done_after + 10
    case.clocks = index

    def verify(report, trace):
        rows = trace.rows()
        _, _, final = predicted_search(analog)
        for position, (calibrated, hold, begun) in enumerate(segments):
            row = rows[begun + dwell - 1]
            reception = hold in (0, 3)
            state = "a" if hold == 1 else "b" if hold == 2 else None
            code = final if calibrated else MID_SCALE
            expected = {"lo_enable": int(reception), "clamp_p": int(hold == 1), "clamp_n": int(hold == 2),
                        "swap": 0, "sample_a": 0, "sample_b": 0, "share": 0, "strobe": 0,
                        "cal_done": int(calibrated and reception), "trim_code": code}
            level = analog.held(code, state) if state else code - MID_SCALE + analog.offset
            difference = trace.difference[begun + dwell - 1]
            passed = matches(row, expected) and abs(difference - level) < 0.05
            report.check(name, f"{'calibrated' if calibrated else 'uncalibrated'}_{position % len(sequence) + 1}_hold_{hold}", passed,
                         f"lo_enable {row['lo_enable']}, clamps {row['clamp_p']}{row['clamp_n']}, "
                         f"cal_done {row['cal_done']}, code {row['trim_code']}, output {difference:+.2f} steps, "
                         f"expected {level:+.2f}")
        check_search(report, name, trace, search_start, analog, timing)
        check_sequence(report, name, trace, [], timing)

    case.verify = verify
    return case


SWEEP = [-40.6, -31.6, -28.4, -17.6, -6.4, -0.4, 0.6, 5.6, 13.4, 28.4, 31.6, 40.6]


def cases(timing):
    built = [search_case(f"offset_{offset:+.1f}", Analog(offset=offset, split=2.0, comparator=1.0), timing)
             for offset in SWEEP]
    built += [
        search_case("split_positive", Analog(offset=3.4, split=12.4), timing),
        search_case("split_negative", Analog(offset=-6.6, split=-9.7, comparator=0.95), timing),
        search_case("comparator_positive", Analog(offset=2.4, split=1.0, comparator=3.05), timing),
        search_case("comparator_negative", Analog(offset=-4.4, split=-1.0, comparator=-4.95), timing),
        search_case("comparator_large_positive", Analog(offset=-0.6, split=3.0, comparator=7.1), timing),
        search_case("comparator_large_negative", Analog(offset=11.4, split=-3.0, comparator=-6.05), timing),
        search_case("injection_positive", Analog(offset=3.4, injection=2.95), timing),
        search_case("injection_negative", Analog(offset=-7.6, split=2.0, comparator=1.0, injection=-4.05), timing),
        restart_case(timing),
        reset_case(timing),
        override_case(timing),
        hold_case(timing),
    ]
    return built


# runs

def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def call(command, folder, log, environment=None):
    result = subprocess.run(command, cwd=folder, env=environment, capture_output=True, text=True)
    (folder / log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{Path(command[0]).name} stopped with exit code {result.returncode}; see {folder / log}")
    return result.stdout + result.stderr


def declared(source):
    return set(re.findall(r"^\s*parameter\s+real\s+(\w+)", source.read_text(), re.MULTILINE))


def build(folder):
    # ngspice only warns about a parameter the model lacks, so a renamed one would pass unset
    for source, wanted in ((MACRO_MODEL, Analog().macro_parameters()), (COMPARATOR_MODEL, Analog().comparator_parameters())):
        missing = sorted(set(wanted) - declared(source))
        if missing:
            raise BenchError(f"{source.name} declares no {', '.join(missing)}")

    # ngspice waits forever on an image that vvp cannot load, so vvp loads it once on its own first
    call([tool("iverilog"), "-g2012", "-s", "trim_search", "-o", "trim_search.vvp", str(RTL)], folder, "iverilog.log")
    call([tool("vvp"), "-n", "trim_search.vvp"], folder, "vvp.log")
    openvaf = tool("openvaf")
    for source, target in ((MACRO_MODEL, "taiquad.osdi"), (COMPARATOR_MODEL, "comparator.osdi")):
        call([openvaf, str(source), "-o", target], folder, f"{Path(target).stem}_openvaf.log")
        if not (folder / target).exists():
            raise BenchError(f"openvaf wrote no {target}")
    lines = ["set num_threads=1", f"osdi {folder / 'taiquad.osdi'}", f"osdi {folder / 'comparator.osdi'}"]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


UNKNOWN = re.compile(r"^unknown_outputs = (\d+)$", re.MULTILINE)


def unknown_outputs(text):
    found = UNKNOWN.findall(text)
    if len(found) != 1:
        raise BenchError(f"the reset test printed {len(found)} unknown_outputs lines")
    return int(found[0])


def reset_test(folder):
    call([tool("iverilog"), "-g2012", "-o", "reset_tb.vvp", str(RTL), str(RESET_BENCH)], folder, "reset_iverilog.log")
    return unknown_outputs(call([tool("vvp"), "-n", "reset_tb.vvp"], folder, "reset_tb.log"))


def simulate(case, folder, inputs, outputs):
    run = folder / case.name
    run.mkdir(exist_ok=True)
    for name in ("trim_search.vvp", ".spiceinit"):
        if not (folder / name).is_file():
            raise BenchError(f"no {folder / name}")
        target = run / name
        if target.is_symlink() or target.exists():
            target.unlink()
        target.symlink_to(folder / name)
    trace = run / "trace.txt"
    if trace.exists():
        trace.unlink()
    (run / "logic.sp").write_text(deck(case, inputs, outputs))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(run))
    text = call([tool("ngspice"), "-b", "logic.sp"], run, "logic.log", environment)
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice reported an error on {case.name}; see {run / 'logic.log'}")
    try:
        return read_trace(trace, outputs, case.clocks)
    except MeasureError as error:
        raise BenchError(f"{case.name}: {error}") from None


def failures(lines):
    return sum(line.startswith("FAIL ") for line in lines)


def summary(report, count, unknown):
    return [f"cases = {count}", f"checks = {report.checks}", f"failures = {failures(report.lines)}",
            f"unknown_outputs = {unknown}"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", help="run only the named cases")
    options = parser.parse_args(arguments)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    report = Report(echo=True)
    try:
        folder.mkdir(parents=True, exist_ok=True)
        text = RTL.read_text()
        inputs, outputs = ports(text)
        timing = clock_counts(text)
        build(folder)
        unknown = reset_test(folder)
        selected = [case for case in cases(timing) if not options.case or case.name in options.case]
        if not selected:
            raise BenchError("no case selected")
        for case in selected:
            trace = simulate(case, folder, inputs, outputs)
            case.verify(report, trace)
    except (BenchError, MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for line in summary(report, len(selected), unknown):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
