import math
from dataclasses import dataclass, replace

import numpy as np
import pytest

from taiquad import measure, tester, tester_netlist
from taiquad.tester import Capture, CaptureError, Limits, Row

F_RF = 5.3e9
F_LO = 5.295e9
F_IF = 5e6
RATE = 100e9
CLOCK = 200e6


def tone(count, rate, *parts):
    t = np.arange(count) / rate
    return sum(amplitude * np.cos(2 * np.pi * frequency * t + phase)
               for amplitude, frequency, phase in parts)


def records(**probes):
    return {name: Capture(np.asarray(samples, dtype=float), RATE) for name, samples in probes.items()}


# sources

@pytest.mark.parametrize("power, expected", [(-40, 4.472e-3), (-14, 89.2e-3), (0, 0.4472)])
def test_amplitude_of_available_power(power, expected):
    assert tester.amplitude(power) == pytest.approx(expected, rel=1e-3)


# records

def test_level_is_the_mean():
    count = 2000
    ripple = tone(count, RATE, (3e-4, CLOCK, 0.3))
    assert tester.level("held_a", records(out=1.25e-3 + ripple)) == pytest.approx(1.25e-3, abs=1e-9)


GARBLES = {
    "missing": lambda good: None,
    "no probe": lambda good: {},
    "probe none": lambda good: {"out": None},
    "empty": lambda good: {"out": Capture(np.array([]), RATE)},
    "nan": lambda good: {"out": Capture(np.where(np.arange(good.size) == 7, np.nan, good), RATE)},
    "inf": lambda good: {"out": Capture(np.where(np.arange(good.size) == 0, np.inf, good), RATE)},
    "two dimensional": lambda good: {"out": Capture(good.reshape(2, -1), RATE)},
    "text": lambda good: {"out": Capture(np.array(["0.1", "x"]), RATE)},
    "zero rate": lambda good: {"out": Capture(good, 0.0)},
    "negative rate": lambda good: {"out": Capture(good, -RATE)},
    "nan rate": lambda good: {"out": Capture(good, math.nan)},
    "no rate": lambda good: {"out": good},
}


@pytest.mark.parametrize("garble", GARBLES)
def test_bad_record_names_its_capture(garble):
    good = np.full(400, 1e-3)
    with pytest.raises(CaptureError, match="capture held_b"):
        tester.level("held_b", GARBLES[garble](good))


def test_supply_current_is_averaged():
    count = 1001
    current = 12.8e-3 + tone(count, RATE, (0.4e-3, CLOCK, 1.0))[:count]
    t = np.arange(count) / RATE
    # whole clock periods, so the ripple averages out
    assert t[-1] * CLOCK == pytest.approx(2)
    assert tester.supply_ma("idle", {"idd": Capture(current, RATE)}) == pytest.approx(12.8, abs=1e-6)


def test_supply_current_of_one_sample_fails():
    with pytest.raises(CaptureError, match="capture idle, idd"):
        tester.supply_ma("idle", {"idd": Capture(np.array([12e-3]), RATE)})


# offset and step

@pytest.mark.parametrize("held_a, held_b, expected", [
    (2.5e-3, -0.5e-3, 1.0),
    (-0.5e-3, 2.5e-3, 1.0),
    (-2.5e-3, 0.5e-3, -1.0),
])
def test_held_offset_is_the_average_of_both_states(held_a, held_b, expected):
    assert measure.held_offset_mv(held_a, 0.0, held_b, 0.0) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("step", [0.9, -0.9, 1.4])
def test_step_is_the_least_squares_slope(step):
    codes = [27, 28, 29, 30, 31]
    wobble = [2e-6, -1e-6, -2e-6, -1e-6, 2e-6]
    levels = [0.4e-3 + 1e-3 * step * (code - 29) + error for code, error in zip(codes, wobble)]
    assert tester.step_mv(codes, levels) == pytest.approx(step, abs=1e-6)
    assert tester.step_mv(codes[::-1], levels[::-1]) == pytest.approx(step, abs=1e-6)


def test_step_needs_two_codes_and_numbers():
    with pytest.raises(CaptureError, match="two different codes"):
        tester.step_mv([5, 5], [1e-3, 2e-3])
    with pytest.raises(CaptureError, match="non-finite"):
        tester.step_mv([5, 6], [1e-3, math.nan])
    with pytest.raises(CaptureError, match="3 codes against 2 levels"):
        tester.step_mv([5, 6, 7], [1e-3, 2e-3])


@pytest.mark.parametrize("picked, codes", [
    (29, [27, 28, 29, 30, 31]), (0, [0, 1, 2, 3, 4]), (1, [0, 1, 2, 3, 4]), (63, [59, 60, 61, 62, 63]),
])
def test_step_codes_stay_in_range(picked, codes):
    assert tester.step_codes(picked) == codes


# conversion gain

def gain_records(gain_db, rf_amplitude, periods, rate=RATE):
    count = round(periods * rate / F_IF) + 1
    rf = tone(count, rate, (rf_amplitude, F_RF, -1.1), (2e-3, F_LO, 0.0))
    out = tone(count, rate, (10 ** (gain_db / 20) * rf_amplitude, F_IF, 0.7),
               (30e-3, F_RF + F_LO, 0.2), (5e-3, F_LO, 0.0)) + 1.2e-3
    return {"out": Capture(out, rate), "rf": Capture(rf, rate)}


def test_tone_amplitude_is_the_peak():
    count = round(RATE / F_IF)
    samples = tone(count, RATE, (3e-3, F_IF, 0.4), (1e-3, 2 * F_IF, 0.0), (2e-3, 0.0, 0.0))
    assert tester.tone_amplitude(samples, RATE, F_IF, count) == pytest.approx(3e-3, rel=1e-9)


@pytest.mark.parametrize("periods", [1, 1.5, 2])
def test_beat_gain_over_whole_periods(periods):
    found = tester.beat_gain_db("gain_m40", gain_records(9.8, 4.472e-3, periods), F_RF, F_IF)
    assert found == pytest.approx(9.8, abs=1e-6)


def test_beat_gain_of_a_lossy_part():
    found = tester.beat_gain_db("gain_m40", gain_records(-3.0, 89.2e-3, 1), F_RF, F_IF)
    assert found == pytest.approx(-3.0, abs=1e-6)


def test_beat_gain_shorter_than_a_period_fails():
    short = gain_records(9.8, 4.472e-3, 0.9)
    with pytest.raises(CaptureError, match="capture gain_m14, out: .* shorter than one 5 MHz period"):
        tester.beat_gain_db("gain_m14", short, F_RF, F_IF)


def test_beat_gain_needs_both_records_alike():
    pair = gain_records(9.8, 4.472e-3, 2)
    with pytest.raises(CaptureError, match="capture gain_m40: no rf record"):
        tester.beat_gain_db("gain_m40", {"out": pair["out"]}, F_RF, F_IF)
    pair["rf"] = Capture(pair["rf"].samples[:30001], RATE)
    with pytest.raises(CaptureError, match="differ in rate or length"):
        tester.beat_gain_db("gain_m40", pair, F_RF, F_IF)


def test_beat_gain_needs_whole_samples_a_period():
    odd = gain_records(9.8, 4.472e-3, 1, rate=99.991e9)
    with pytest.raises(CaptureError, match="not a whole number of samples"):
        tester.beat_gain_db("gain_m40", odd, F_RF, F_IF)


def test_beat_gain_without_drive_fails():
    pair = gain_records(9.8, 4.472e-3, 1)
    pair["rf"] = Capture(np.zeros(pair["rf"].samples.size), RATE)
    with pytest.raises(CaptureError, match="capture gain_m40, rf: no 5.3 GHz"):
        tester.beat_gain_db("gain_m40", pair, F_RF, F_IF)


# rows

@pytest.mark.parametrize("value, passed", [(3.0, True), (-3.0, True), (3.01, False), (-3.01, False),
                                           (math.nan, False), (None, False)])
def test_row_magnitude_limit(value, passed):
    assert Row("offset_mv", value, "mV", maximum=3.0, magnitude=True).passed is passed


@pytest.mark.parametrize("value, passed", [(8.0, True), (7.99, False), (12.0, True), (-9.0, False)])
def test_row_minimum(value, passed):
    assert Row("gain_db", value, "dB", minimum=8.0).passed is passed


@pytest.mark.parametrize("order", [0, 1])
def test_report_fails_on_any_row(order):
    rows = [Row("gain_db", 9.0, "dB", minimum=8.0), Row("supply_ma", 17.0, "mA", maximum=16.0)]
    report = tester.Report(rows=rows if order == 0 else rows[::-1])
    assert not report.passed
    assert not tester.Report().passed


# a simple part behind a fake bench

@dataclass(frozen=True)
class Part:
    offset_mv: float = 0.8
    split_mv: float = 1.7
    step_mv: float = 0.9
    picked: int = 29
    search_cycles: int | None = 190
    return_cycles: int | None = 17
    gain_db: float = 9.8
    compression_db: float = 0.3
    idle_ma: float = 12.2
    supply_ma: float = 12.8
    stuck_done: bool = False
    code_read: object = None


class FakeBench(tester.Instrument):
    clock_rate = CLOCK

    def __init__(self, part, faults=None):
        self.part = part
        self.faults = faults or {}
        self.cycle = 0
        self.pins = dict.fromkeys(tester.INPUTS, 0)
        self.sources = {"rf": None, "lo": None}
        self.started = None
        self.reception_since = None
        self.records = {}
        self.log = []
        self.powered = False

    def power_up(self):
        self.powered = True
        self.log.append("power_up")

    def power_down(self):
        self.powered = False
        self.log.append("power_down")

    def reference(self, current):
        assert current == pytest.approx(50e-6)
        self.log.append("reference")

    def drive(self, pin, value):
        assert self.powered and 0 <= value <= tester.INPUTS[pin]
        if pin == "cal_start" and value and not self.pins[pin] and self.pins["rst_n"]:
            self.started = self.cycle
        if pin == "rst_n" and not value:
            self.started = None
        if pin == "test_hold" and value in (0, 3) and self.pins[pin] not in (0, 3):
            self.reception_since = self.cycle
        self.pins[pin] = value

    def clock(self, cycles):
        assert self.powered
        self.cycle += cycles

    def calibrated(self):
        searched = self.part.search_cycles
        return self.started is not None and searched is not None \
            and self.cycle - self.started >= searched

    def read(self, pin):
        if pin == "trim_code":
            if self.part.code_read is not None:
                return self.part.code_read
            return self.code()
        if self.part.stuck_done:
            return 1
        back = self.part.return_cycles
        reception = self.pins["test_hold"] in (0, 3)
        since = self.reception_since
        returned = since is None or (back is not None and self.cycle - since >= back)
        return int(self.calibrated() and reception and returned)

    def code(self):
        if self.pins["test_override"]:
            return self.pins["test_code"]
        return self.part.picked if self.calibrated() else 32

    def rf(self, power_dbm, frequency):
        self.sources["rf"] = None if power_dbm is None else (power_dbm, frequency)
        self.log.append(f"rf {power_dbm}")

    def lo(self, power_dbm, frequency):
        self.sources["lo"] = None if power_dbm is None else (power_dbm, frequency)
        self.log.append(f"lo {power_dbm}")

    def capture(self, name, probes, cycles):
        count = round(cycles * RATE / CLOCK) + 1
        t = self.cycle / CLOCK + np.arange(count) / RATE
        part = self.part
        dc = part.offset_mv + part.step_mv * (self.code() - part.picked)
        dc += {1: part.split_mv, 2: -part.split_mv}.get(self.pins["test_hold"], 0.0)
        out = 1e-3 * dc + 40e-6 * np.sin(2 * np.pi * CLOCK * t)
        rf = np.zeros(count)
        lo = self.sources["lo"]
        if lo is not None:
            rf += 1e-3 * np.sin(2 * np.pi * lo[1] * t)
        if self.sources["rf"] is not None and lo is not None:
            power, frequency = self.sources["rf"]
            drive = tester.amplitude(power)
            gain = part.gain_db - (part.compression_db if power > -30 else 0.0)
            rf += drive * np.sin(2 * np.pi * frequency * t + 0.4)
            out += 10 ** (gain / 20) * drive * np.cos(2 * np.pi * (frequency - lo[1]) * t + 1.3)
            out += 20e-3 * np.cos(2 * np.pi * (frequency + lo[1]) * t)
        supply = part.supply_ma if lo is not None else part.idle_ma
        idd = 1e-3 * supply + 0.3e-3 * np.cos(2 * np.pi * CLOCK * t)
        signals = {"out": out, "rf": rf, "idd": idd}
        taken = {probe: Capture(signals[probe], RATE) for probe in probes}
        if name in self.faults:
            taken = self.faults[name](taken)
        self.records[name] = taken
        self.log.append(f"capture {name}")
        self.cycle += cycles

    def record(self, name):
        self.log.append(f"record {name}")
        return self.records.get(name)


def figures(report):
    return {row.figure: row.value for row in report.rows}


def failed(report):
    return [row.figure for row in report.rows if not row.passed]


def test_nominal_part_gives_its_figures():
    part = Part()
    bench = FakeBench(part)
    report = tester.run(bench)
    found = figures(report)
    assert found["idle_supply_ma"] == pytest.approx(12.2, abs=1e-6)
    assert found["search_cycles"] == 190
    assert found["offset_mv"] == pytest.approx(0.8, abs=1e-6)
    assert found["trim_step_mv"] == pytest.approx(0.9, abs=1e-6)
    assert found["return_cycles"] == 17
    assert found["gain_db"] == pytest.approx(9.8, abs=1e-6)
    assert found["gain_change_db"] == pytest.approx(-0.3, abs=1e-6)
    assert found["supply_ma"] == pytest.approx(12.8, abs=1e-6)
    assert report.info["trim_code"] == 29
    assert report.info["step_codes"] == [27, 28, 29, 30, 31]
    assert report.info["gain_m14_db"] == pytest.approx(9.5, abs=1e-6)
    assert failed(report) == []
    assert report.passed
    assert bench.log[-1] == "power_down"
    assert "overall: PASS" in tester.format_report(report)


@pytest.mark.parametrize("change, figure, value", [
    ({"offset_mv": -0.8, "split_mv": -2.9}, "offset_mv", -0.8),
    ({"step_mv": -1.2}, "trim_step_mv", -1.2),
    ({"compression_db": -0.4}, "gain_change_db", 0.4),
    ({"picked": 1}, "trim_step_mv", 0.9),
    ({"picked": 63}, "offset_mv", 0.8),
])
def test_signs_and_edges_pass(change, figure, value):
    report = tester.run(FakeBench(Part(**change)))
    assert figures(report)[figure] == pytest.approx(value, abs=1e-6)
    assert report.passed


@pytest.mark.parametrize("change, figure", [
    ({"offset_mv": 3.2}, "offset_mv"),
    ({"offset_mv": -3.2}, "offset_mv"),
    ({"step_mv": 1.6}, "trim_step_mv"),
    ({"step_mv": -1.6}, "trim_step_mv"),
    ({"gain_db": 7.9}, "gain_db"),
    ({"compression_db": 1.1}, "gain_change_db"),
    ({"compression_db": -1.1}, "gain_change_db"),
    ({"supply_ma": 16.2}, "supply_ma"),
    ({"idle_ma": 16.2}, "idle_supply_ma"),
    ({"return_cycles": None}, "return_cycles"),
])
def test_one_bad_figure_fails_its_row_only(change, figure):
    report = tester.run(FakeBench(Part(**change)))
    assert failed(report) == [figure]
    assert not report.passed
    assert "overall: FAIL" in tester.format_report(report)


def test_gain_limit_is_a_parameter():
    part = Part(gain_db=7.0)
    assert not tester.run(FakeBench(part)).passed
    assert tester.run(FakeBench(part), Limits(gain_db=6.0)).passed


def test_offset_averages_the_held_states():
    # a fit of one state alone or of their half difference would be 2.3 or 1.5 mV
    report = tester.run(FakeBench(Part(offset_mv=0.8, split_mv=1.5)))
    assert figures(report)["offset_mv"] == pytest.approx(0.8, abs=1e-6)


def test_search_that_never_ends_fails():
    bench = FakeBench(Part(search_cycles=None))
    report = tester.run(bench)
    row = report.figure("search_cycles")
    assert row.value is None and not row.passed
    assert "cal_done still low 258 cycles after cal_start" in row.note
    assert report.figure("idle_supply_ma").passed
    assert failed(report) == [name for name, _ in tester.FIGURES if name != "idle_supply_ma"]
    assert not any(entry.startswith(("lo", "rf", "capture held")) for entry in bench.log)
    assert bench.log[-1] == "power_down"
    assert "not measured" in tester.format_report(report)


def test_search_longer_than_the_bound_fails():
    report = tester.run(FakeBench(Part(search_cycles=259)))
    assert failed(report)[0] == "search_cycles"
    assert tester.run(FakeBench(Part(search_cycles=258))).passed


def test_cal_done_high_after_reset_fails():
    report = tester.run(FakeBench(Part(stuck_done=True)))
    assert report.figure("search_cycles").note == "cal_done high after reset"
    assert not report.passed


@pytest.mark.parametrize("value", [64, -1, "29", True, 29.0])
def test_garbled_trim_code_is_an_error(value):
    bench = FakeBench(Part(code_read=value))
    with pytest.raises(CaptureError, match="pin trim_code"):
        tester.run(bench)
    assert bench.log[-1] == "power_down"


def _nan(taken):
    return {probe: Capture(np.full(capture.samples.size, np.nan), RATE)
            for probe, capture in taken.items()}


def _short(taken):
    return {probe: Capture(capture.samples[: capture.samples.size // 2], RATE)
            for probe, capture in taken.items()}


def _empty(taken):
    return {probe: Capture(np.array([]), RATE) for probe in taken}


def _garbled(taken):
    return {probe: Capture(np.array(["#" * 8] * 4), RATE) for probe in taken}


def _without_rf(taken):
    return {probe: capture for probe, capture in taken.items() if probe != "rf"}


@pytest.mark.parametrize("name, fault, message", [
    ("idle", _nan, "capture idle, idd: .*non-finite"),
    ("held_a", _empty, "capture held_a, out: empty"),
    ("held_b", _garbled, "capture held_b, out: garbled"),
    ("code_30", _nan, "capture code_30, out: .*non-finite"),
    ("gain_m40", _short, "capture gain_m40, out: .*shorter than one 5 MHz period"),
    ("gain_m14", _without_rf, "capture gain_m14: no rf record"),
    ("gain_m14", lambda taken: None, "capture gain_m14: missing"),
])
def test_bad_capture_is_an_error_naming_it(name, fault, message):
    bench = FakeBench(Part(), faults={name: fault})
    with pytest.raises(CaptureError, match=message):
        tester.run(bench)
    assert bench.log[-1] == "power_down"


# netlist stand-in, the parts that need no simulator

def test_pin_steps_become_ramps():
    points = tester_netlist._steps([(0.0, 1.0), (5e-9, 0.0), (5e-9, 1.2), (1e-8, 1.2), (2e-8, 0.0)], 0.0)
    edge = tester_netlist.EDGE
    assert points == [(0.0, 1.0), (5e-9, 1.0), (5e-9 + edge, 1.2), (2e-8, 1.2), (2e-8 + edge, 0.0)]
    times = [time for time, _ in points]
    assert times == sorted(times)


def test_netlist_bench_without_the_kit_fails(tmp_path):
    with pytest.raises(tester_netlist.NetlistError, match="nokit.*no such file"):
        tester_netlist.NetlistBench(tmp_path / "out", tmp_path / "nokit")
