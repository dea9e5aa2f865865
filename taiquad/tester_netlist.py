import argparse
import math
import os
import resource
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np

from taiquad import decks, measure, tester
from taiquad.decks import DUT, KIT_OSDI
from taiquad.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
MODELS = f"{KIT}/libs.tech/ngspice/models"
OSDI = f"{KIT}/libs.tech/ngspice/osdi"
STDCELLS = f"{KIT}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
BLOCKS = ["bias", "core", "lo_buffer", "trim_dac", "comparator"]
IMAGE = ROOT / "build" / "rtl" / "trim_search.vvp"

VDD = 1.2
TEMPERATURE = 27
PERIOD = 5e-9
EDGE = 50e-12
SAMPLE_RATE = 500e9
# held output level at tt (dac bench), where the dac sample holds every draw's outputs
DAC_OUTPUT_LEVEL = 0.89

BITS = {"rst_n": ["rst_n"], "cal_start": ["cal_start"], "test_override": ["test_override"],
        "test_code": [f"test_code{bit}" for bit in range(6)],
        "test_hold": ["test_hold0", "test_hold1"]}
CODE = [f"code{bit}" for bit in range(6)]
LOGIC_OUTPUTS = ["lo_enable", "clamp_p", "clamp_n", "swap", "sample_a", "sample_b", "share",
                 "strobe"] + CODE
ANALOG = ["v(out_p)", "v(out_n)", "v(rf_p)", "v(rf_n)", "i(vdd)"]

DESCRIPTION = """\
Runs the production test of taiquad.tester against the ngspice netlist of the
macro (circuits/taiquad.sp, the schematic core circuits/core.sp), typical
corner, 1.2 V, 27 C, no mismatch, with the search logic in d_cosim. Pin states
up to reception become logic runs, transients from power-up with the logic
acting. Reception, with the LO and RF running, is one transient of its own
from the moment the LO starts, with the logic's outputs held at the levels the
logic run gave at that moment. Decks, logs and waveforms go under --out.
Prints each run's CPU time, the figures and the overall result, and exits
non-zero unless the part passes.

With --dac-sample N it runs no test, but draws N trim DACs with the kit's
mismatch at tt on one bias tree, in one dc sweep of the code with their outputs
held at the output level, and prints the spread of the tester's bit weights and
carry over the draws. It exits non-zero if any draw fails their limits.
"""


class NetlistError(Exception):
    pass


@dataclass
class Run:
    name: str
    table: dict
    stop: int
    events: int
    cpu: float


def _pwl(points):
    pairs = [f"{time:.9g} {value:.9g}" for time, value in points]
    lines = []
    for start in range(0, len(pairs), 6):
        lines.append(" ".join(pairs[start:start + 6]))
    return "pwl(" + "\n+ ".join(lines) + ")"


def _steps(changes, initial):
    """Corners of a piecewise-linear source that steps at each (time, value) change."""
    points = [(0.0, initial)]
    value = initial
    for time, new in changes:
        if new == value:
            continue
        if time <= 0:
            points = [(0.0, new)]
        elif points[-1][0] == time + EDGE:
            points[-1] = (time + EDGE, new)
        else:
            points += [(time, value), (time + EDGE, new)]
        value = new
    return points


class NetlistBench(tester.Instrument):
    clock_rate = 1 / PERIOD

    def __init__(self, out, pdk_root):
        self.out = Path(out).resolve()
        self.pdk_root = Path(pdk_root)
        self.cycle = 0
        self.powered = False
        self.events = []
        self.reference_changes = []
        self.sources = {"rf": [], "lo": []}
        self.started = None
        self.captures = {}
        self.logic = None
        self.reception = None
        self.runs = []

        for path in [self.pdk_root / STDCELLS, *(self.pdk_root / OSDI / name for name in KIT_OSDI),
                     IMAGE]:
            if not path.is_file():
                raise NetlistError(f"{path}: no such file")
        if shutil.which("ngspice") is None:
            raise NetlistError("ngspice is not on the path")
        self.out.mkdir(parents=True, exist_ok=True)
        init = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        init += [f"osdi {self.pdk_root / OSDI / name}" for name in KIT_OSDI]
        (self.out / ".spiceinit").write_text("\n".join(init) + "\n")

    # instrument

    def power_up(self):
        if self.powered:
            raise NetlistError("the netlist is powered up once, at time zero")
        self.powered = True

    def reference(self, current):
        self._powered()
        self.reference_changes.append((self.cycle * PERIOD, float(current)))

    def drive(self, pin, value):
        self._powered()
        if pin not in tester.INPUTS:
            raise NetlistError(f"no input pin {pin}")
        if not 0 <= value <= tester.INPUTS[pin]:
            raise NetlistError(f"pin {pin}: value {value} out of range")
        if self.started is not None:
            raise NetlistError(f"pin {pin} driven after the lo or rf started; the reception deck "
                               "holds the logic still")
        self.events.append((self.cycle, pin, int(value)))

    def read(self, pin):
        self._powered()
        if pin not in tester.OUTPUTS:
            raise NetlistError(f"no output pin {pin}")
        if self.started is not None:
            raise NetlistError(f"pin {pin} read after the lo or rf started; the reception deck "
                               "has no logic")
        run = self._logic(self.cycle)
        return self._pin(run, pin, self.cycle)

    def clock(self, cycles):
        self._powered()
        self.cycle += int(cycles)

    def clock_until(self, pin, value, cycles):
        self._powered()
        if self.started is not None:
            raise NetlistError(f"pin {pin} read after the lo or rf started")
        run = self._logic(self.cycle + cycles)
        for count in range(1, cycles + 1):
            if self._pin(run, pin, self.cycle + count) == value:
                self.cycle += count
                return count
        self.cycle += cycles
        return None

    def rf(self, power_dbm, frequency):
        self._source("rf", power_dbm, frequency)

    def lo(self, power_dbm, frequency):
        self._source("lo", power_dbm, frequency)

    def capture(self, name, probes, cycles):
        self._powered()
        if name in self.captures:
            raise NetlistError(f"capture {name} taken twice")
        unknown = [probe for probe in probes if probe not in tester.PROBES]
        if unknown:
            raise NetlistError(f"capture {name}: no probe {', '.join(unknown)}")
        self.captures[name] = (self.cycle, int(cycles), list(probes))
        self.cycle += int(cycles)

    def record(self, name):
        if name not in self.captures:
            return None
        start, cycles, probes = self.captures[name]
        stop = start + cycles
        if self.started is None or stop <= self.started:
            run = self._logic(stop)
            offset = 0
        elif start >= self.started:
            run = self._reception()
            offset = self.started
        else:
            raise NetlistError(f"capture {name} spans the start of the lo or rf")

        count = round(cycles * PERIOD * SAMPLE_RATE) + 1
        times = (start - offset) * PERIOD + np.arange(count) / SAMPLE_RATE
        table = run.table
        if times[-1] > table["time"][-1] * (1 + 1e-9):
            raise NetlistError(f"capture {name}: run {run.name} ends at {table['time'][-1]:g} s")

        def sampled(column):
            return np.interp(times, table["time"], table[column])

        signals = {
            "out": lambda: sampled("v(out_p)") - sampled("v(out_n)"),
            "rf": lambda: sampled("v(rf_p)") - sampled("v(rf_n)"),
            "idd": lambda: -sampled("i(vdd)"),
        }
        return {probe: tester.Capture(signals[probe](), SAMPLE_RATE) for probe in probes}

    # runs

    def _powered(self):
        if not self.powered:
            raise NetlistError("the part is not powered up")

    def _source(self, kind, power_dbm, frequency):
        self._powered()
        if power_dbm is not None and self.started is None:
            self.started = self.cycle
        self.sources[kind].append((self.cycle, power_dbm, float(frequency)))

    def _valid(self, run, cycle):
        if run is None or cycle > run.stop:
            return False
        later = self.events[run.events:]
        return not later or cycle <= later[0][0]

    def _logic(self, cycle):
        if self._valid(self.logic, cycle):
            return self.logic
        name = f"logic_{sum(run.name.startswith('logic') for run in self.runs) + 1}"
        deck = self._logic_deck(name, cycle)
        columns = ANALOG + [f"v({pin})" for pin in ["cal_done"] + LOGIC_OUTPUTS]
        table, cpu = self._simulate(name, deck, "logic.txt", columns)
        self.logic = Run(name, table, cycle, len(self.events), cpu)
        self.runs.append(self.logic)
        return self.logic

    def _reception(self):
        stop = max(start + cycles for start, cycles, _ in self.captures.values())
        run = self.reception
        if run is not None and stop <= run.stop:
            return run
        logic = self._logic(self.started)
        levels = {pin: self._level(logic, pin, self.started) for pin in LOGIC_OUTPUTS}
        deck = self._reception_deck(stop, levels)
        table, cpu = self._simulate("reception", deck, "reception.txt", ANALOG)
        self.reception = Run("reception", table, stop, len(self.events), cpu)
        self.runs.append(self.reception)
        return self.reception

    def _pin(self, run, pin, cycle):
        if pin == "trim_code":
            return sum(self._level(run, bit, cycle) << index for index, bit in enumerate(CODE))
        return self._level(run, pin, cycle)

    def _level(self, run, node, cycle):
        time = cycle * PERIOD
        column = run.table[f"v({node})"]
        value = float(np.interp(time, run.table["time"], column))
        if value > 0.8 * VDD:
            return 1
        if value < 0.2 * VDD:
            return 0
        raise NetlistError(f"{node} at {value:.3f} V at {time * 1e9:.1f} ns in run {run.name}, "
                           "between logic levels")

    def _header(self, title):
        models = self.pdk_root / MODELS
        lines = [
            title,
            f".lib {models}/cornerMOSlv.lib mos_tt",
            f".lib {models}/cornerMOShv.lib mos_tt",
            f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerCAP.lib cap_typ",
            f".lib {models}/cornerHBT.lib hbt_typ",
            f".lib {models}/cornerDIO.lib dio_tt",
            f".temp {TEMPERATURE}",
            f".param vdd={VDD}",
            f".include {self.pdk_root / STDCELLS}",
        ]
        lines += [f".include {ROOT / 'circuits' / block}.sp" for block in BLOCKS]
        lines.append(f".include {ROOT / 'circuits' / 'taiquad.sp'}")
        return lines

    def _reference_source(self, start=0.0):
        if not self.reference_changes:
            raise NetlistError("no reference current was applied")
        changes = [(max(time - start, 0.0), value) for time, value in self.reference_changes]
        return _pwl(_steps(changes, 0.0))

    def _logic_deck(self, name, cycle):
        macro = decks.macro(self._reference_source())
        # ngspice lowercases the path, so the image is linked into the run folder under a lowercase name
        logic = decks.logic("./trim_search.vvp")
        stop = cycle * PERIOD

        lines = self._header(f"taiquad tester {name}: power-up to {stop * 1e9:g} ns, logic acting")
        lines += ["", macro, "", logic, "",
                  "* rf and lo sources off behind 50 ohm",
                  "rs_rf_p rf_p 0 50", "rs_rf_n rf_n 0 50", "rs_lo_p lo_p 0 50", "rs_lo_n lo_n 0 50",
                  "",
                  "* clock, and the pins as driven; pins change midway between rising edges",
                  f"vclk clk 0 sin({VDD / 2} {VDD / 2} 200meg 0 0 178.2)"]
        for pin, nodes in BITS.items():
            for index, node in enumerate(nodes):
                changes = [(at * PERIOD, VDD * ((value >> index) & 1))
                           for at, driven, value in self.events if driven == pin]
                lines.append(f"v{node} {node} 0 {_pwl(_steps(changes, 0.0))}")
        lines += ["", DUT, "",
                  ".option method=gear reltol=1e-3 chgtol=1e-13",
                  ".save " + " ".join(ANALOG + [f"v({pin})" for pin in ["cal_done"] + LOGIC_OUTPUTS]),
                  "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "set numdgt=12",
                  f"tran 20p {stop:.6g} 0 1n",
                  "wrdata logic.txt " + " ".join(
                      ANALOG + [f"v({pin})" for pin in ["cal_done"] + LOGIC_OUTPUTS]),
                  ".endc", ".end", ""]
        return "\n".join(lines)

    def _envelope(self, kind):
        frequencies = {frequency for at, power, frequency in self.sources[kind] if power is not None}
        if len(frequencies) > 1:
            raise NetlistError(f"{kind} at more than one frequency in reception")
        changes = []
        for at, power, _ in self.sources[kind]:
            changes.append((max(at - self.started, 0) * PERIOD,
                            0.0 if power is None else tester.amplitude(power)))
        return _steps(changes, 0.0), (frequencies.pop() if frequencies else 1e9)

    def _reception_deck(self, stop_cycle, levels):
        start = self.started * PERIOD
        stop = (stop_cycle - self.started) * PERIOD
        macro = decks.macro(self._reference_source(start))
        lines = self._header(f"taiquad tester reception: {stop * 1e9:g} ns from the lo's start "
                             f"at {start * 1e9:g} ns")
        lines += ["", macro, ""]
        for kind in ("rf", "lo"):
            corners, frequency = self._envelope(kind)
            omega = f"{2 * np.pi * frequency:.12g}"
            lines += [f"* {kind} source, 50 ohm a side, its amplitude a side from {kind}_level",
                      f"v{kind}_level {kind}_level 0 {_pwl(corners)}",
                      f"b{kind}_p src_{kind}_p 0 v = v({kind}_level) * sin({omega} * time)",
                      f"b{kind}_n src_{kind}_n 0 v = -v({kind}_level) * sin({omega} * time)",
                      f"rs_{kind}_p src_{kind}_p {kind}_p 50",
                      f"rs_{kind}_n src_{kind}_n {kind}_n 50", ""]
        lines.append("* the logic's outputs, still in reception, at their levels when the lo started")
        lines += [f"v{pin} {pin} 0 {VDD * level}" for pin, level in levels.items()]
        lines += ["", DUT, "",
                  "* tolerances and step cap as in the mixer bench",
                  ".option method=gear reltol=1e-3",
                  ".save " + " ".join(ANALOG),
                  "", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
                  "set numdgt=12",
                  f"tran 2p {stop:.6g} 0 6p",
                  "wrdata reception.txt " + " ".join(ANALOG),
                  ".endc", ".end", ""]
        return "\n".join(lines)

    def _simulate(self, name, deck, output, columns):
        folder = self.out / name
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "trim_search.vvp").symlink_to(IMAGE)
        (folder / "run.sp").write_text(deck)

        table, cpu = _ngspice(name, folder, self.out, self.pdk_root, output, columns, "time")
        print(f"run {name}: {table['time'][-1] * 1e9:.1f} ns simulated, {cpu:.1f} s cpu", flush=True)
        return table, cpu


def _ngspice(name, folder, init, pdk_root, output, columns, scale):
    """Runs folder/run.sp with the .spiceinit in init; returns the output table and the CPU s."""
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(init), PDK=KIT,
                       PDK_ROOT=str(pdk_root), OMP_NUM_THREADS="1")
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    with open(folder / "run.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment,
                                stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    text = measure.read_text(folder / "run.log")
    errors = [line.strip() for line in text.splitlines()
              if line.lstrip().lower().startswith("error") or "simulation(s) aborted" in line]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit status {result.returncode}"
        raise NetlistError(f"run {name}: ngspice failed ({first}); see {folder / 'run.log'}")
    try:
        table = measure.read_table(folder / output, columns, scale=scale)
    except MeasureError as error:
        raise NetlistError(f"run {name}: {error}") from None
    return table, cpu


# dac mismatch sample

def dac_sample_deck(pdk_root, count, seed):
    models = Path(pdk_root) / MODELS
    pins = " ".join([f"d{bit}" for bit in range(tester.DAC_BITS)]
                    + [f"dn{bit}" for bit in range(tester.DAC_BITS)])
    lines = [
        f"taiquad tester dac sample: {count} trim_dac draws on one bias tree, tt with mismatch",
        f".lib {models}/cornerMOSlv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ",
        f".lib {models}/cornerCAP.lib cap_typ",
        f".option seed={seed}",
        f".temp {TEMPERATURE}",
        f".param vdd={VDD}",
        f".include {ROOT / 'circuits' / 'bias.sp'}",
        f".include {ROOT / 'circuits' / 'trim_dac.sp'}",
        "",
        "vdd vdd 0 {vdd}",
        f"iref vdd ibias {tester.REFERENCE:g}",
        "xbias vdd 0 ibias vg_gm vb_bleed vb_quad vb_lo vb_tail vb_dac bias",
        "",
        "* code bits from the swept code; the small offset keeps floor clear of whole numbers",
        "vcode code 0 0",
    ]
    for bit in range(tester.DAC_BITS):
        lines += [f"bd{bit} d{bit} 0 v = {VDD} * (floor(v(code) / {2**bit} + 1e-3) "
                  f"- 2 * floor(v(code) / {2**(bit + 1)} + 1e-3))",
                  f"bdn{bit} dn{bit} 0 v = {VDD} - v(d{bit})"]
    lines += ["", "* the draws, each with its outputs held"]
    for index in range(count):
        lines += [f"xdac{index} vdd 0 p{index} n{index} vb_dac {pins} trim_dac",
                  f"vp{index} p{index} 0 {DAC_OUTPUT_LEVEL}",
                  f"vn{index} n{index} 0 {DAC_OUTPUT_LEVEL}"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "set numdgt=12", f"dc vcode 0 {2**tester.DAC_BITS - 1} 1",
              "wrdata dac_sample.txt " + " ".join(_sample_columns(count)),
              ".endc", ".end", ""]
    return "\n".join(lines)


def _sample_columns(count):
    return [f"i(v{side}{index})" for index in range(count) for side in "pn"]


def sample_dac(out, pdk_root, count, seed):
    """The tester's DAC figures of count mismatch draws, a mapping of figure to one value a draw.

    A draw's level is the current steered into out_p less that into out_n, which the loads turn
    into the output, so its weights and carry are those of the output.
    """
    pdk_root = Path(pdk_root)
    for path in [pdk_root / MODELS / "cornerMOSlv.lib", *(pdk_root / OSDI / name for name in KIT_OSDI)]:
        if not path.is_file():
            raise NetlistError(f"{path}: no such file")
    if shutil.which("ngspice") is None:
        raise NetlistError("ngspice is not on the path")
    folder = Path(out).resolve() / "dac_sample"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    init = ["set num_threads=1", "set ng_nomodcheck"]
    init += [f"osdi {pdk_root / OSDI / name}" for name in KIT_OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")
    (folder / "run.sp").write_text(dac_sample_deck(pdk_root, count, seed))

    columns = _sample_columns(count)
    table, cpu = _ngspice("dac_sample", folder, folder, pdk_root, "dac_sample.txt", columns,
                          "v-sweep")
    print(f"run dac_sample: {count} draws, seed {seed}, {cpu:.1f} s cpu", flush=True)
    return sample_figures(table, count)


def sample_figures(table, count):
    codes = np.rint(table["v-sweep"]).astype(int)
    if list(codes) != list(range(2**tester.DAC_BITS)):
        raise NetlistError("dac sample: the sweep does not hold every code once")
    figures = {}
    for index in range(count):
        level = table[f"i(vp{index})"] - table[f"i(vn{index})"]
        found = tester.dac_figures({code: level[code] for code in tester.DAC_CODES})
        for figure, value in found.items():
            if figure.startswith(("bit", "carry")):
                figures.setdefault(figure, []).append(math.nan if value is None else value)
    return {figure: np.array(values) for figure, values in figures.items()}


def format_sample(figures, limits=tester.Limits()):
    """The sample's table, and the count of draws that fail a row."""
    bounds = tester._limits(limits)
    lines = [f"{'figure':<12} {'mean':>8} {'sigma':>8} {'least':>8} {'largest':>8}  "
             f"{'limit':<26} {'sigma to limit':>14}  failed"]
    failing = np.zeros(len(next(iter(figures.values()))), dtype=bool)
    for figure, values in figures.items():
        rows = [tester.Row(figure, float(value), "", **bounds[figure]) for value in values]
        misses = np.array([not row.passed for row in rows])
        failing |= misses
        mean = float(np.mean(values))
        sigma = float(np.std(values, ddof=1))
        low, high = bounds[figure]["minimum"], bounds[figure]["maximum"]
        margin = min(mean - low, high - mean) / sigma if sigma > 0 else math.inf
        lines.append(f"{figure:<12} {mean:>8.4f} {sigma:>8.4f} {np.min(values):>8.4f} "
                     f"{np.max(values):>8.4f}  {rows[0].limit:<26} {margin:>14.1f}  "
                     f"{int(misses.sum())}")
    return "\n".join(lines), int(failing.sum())


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m taiquad.tester_netlist", description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("--out", type=Path, default=Path("build/tester"),
                        help="folder for the runs (default build/tester)")
    parser.add_argument("--gain-min", type=float, default=8.0, metavar="DB",
                        help="conversion gain limit, dB (default 8, the typical corner's)")
    parser.add_argument("--dac-sample", type=int, metavar="N",
                        help="run no test, but the bit weights and carry of N mismatch draws")
    parser.add_argument("--seed", type=int, default=1, help="seed of the dac sample (default 1)")
    options = parser.parse_args(argv)

    if options.dac_sample is not None:
        return _dac_sample_main(options)

    pdk_root = os.environ.get("PDK_ROOT")
    print("netlist: circuits/taiquad.sp with the schematic core circuits/core.sp, "
          "not the extracted core")
    print(f"corner: tt, {VDD} V, {TEMPERATURE} C, no mismatch")
    try:
        if not pdk_root:
            raise NetlistError("$PDK_ROOT is not set")
        bench = NetlistBench(options.out, pdk_root)
        report = tester.run(bench, tester.Limits(gain_db=options.gain_min))
    except (NetlistError, tester.CaptureError, MeasureError) as error:
        print(f"tester_netlist: {error}", file=sys.stderr)
        return 2

    cpu = sum(run.cpu for run in bench.runs)
    print(f"ngspice: {len(bench.runs)} runs, {cpu:.1f} s cpu ({cpu / 60:.2f} min)")
    print(tester.format_report(report))
    return 0 if report.passed else 1


def _dac_sample_main(options):
    pdk_root = os.environ.get("PDK_ROOT")
    print(f"dac sample: circuits/trim_dac.sp on circuits/bias.sp, tt with mismatch, {VDD} V, "
          f"{TEMPERATURE} C, outputs held at {DAC_OUTPUT_LEVEL} V")
    try:
        if not pdk_root:
            raise NetlistError("$PDK_ROOT is not set")
        if options.dac_sample < 2:
            raise NetlistError("the dac sample needs at least two draws")
        figures = sample_dac(options.out, pdk_root, options.dac_sample, options.seed)
    except (NetlistError, tester.CaptureError, MeasureError) as error:
        print(f"tester_netlist: {error}", file=sys.stderr)
        return 2
    table, failed = format_sample(figures)
    print(table)
    print(f"draws that fail a row: {failed} of {options.dac_sample}")
    return 0 if failed == 0 else 1


if __name__ == "__main__":
    sys.exit(main())
