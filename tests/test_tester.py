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


def ideal_levels(step=0.9, offset=-27.0, scale=None, stuck=None):
    """Levels in mV at DAC_CODES of a DAC of step mV, bit k scaled by scale[k], stuck bits held."""
    scale = scale or {}
    stuck = stuck or {}
    levels = {}
    for code in tester.DAC_CODES:
        total = offset
        for bit in range(6):
            on = stuck.get(bit, (code >> bit) & 1)
            total += on * step * 2**bit * scale.get(bit, 1.0)
        levels[code] = total
    return levels


def test_dac_figures_of_an_ideal_dac():
    found = tester.dac_figures(ideal_levels(0.9))
    assert found["trim_step_mv"] == pytest.approx(0.9, abs=1e-9)
    for bit in range(6):
        assert found[f"bit{bit}_weight"] == pytest.approx(1.0, abs=1e-9)
    assert found["carry_31_32"] == pytest.approx(1.0, abs=1e-9)
    # 31 steps above mid code, 32 below
    assert found["trim_range_mv"] == pytest.approx(27.9, abs=1e-9)


def test_dac_weights_are_over_the_full_range_step():
    # bit 3 at 60 %: 59.8 units over 63 codes
    found = tester.dac_figures(ideal_levels(0.9, scale={3: 0.6}))
    step = 0.9 * 59.8 / 63
    assert found["trim_step_mv"] == pytest.approx(step, abs=1e-9)
    assert found["bit3_weight"] == pytest.approx(0.6 * 0.9 / step, abs=1e-9)
    assert found["bit3_weight"] == pytest.approx(0.63211, abs=1e-5)
    assert found["bit2_weight"] == pytest.approx(63 / 59.8, abs=1e-9)
    # 32 - (31 - 3.2) units
    assert found["carry_31_32"] == pytest.approx(0.9 * 4.2 / step, abs=1e-9)
    assert found["trim_range_mv"] == pytest.approx(0.9 * 27.8, abs=1e-9)


def test_dac_weight_of_a_doubled_bit():
    found = tester.dac_figures(ideal_levels(1.0, scale={1: 2.0}))
    assert found["trim_step_mv"] == pytest.approx(65 / 63, abs=1e-9)
    assert found["bit1_weight"] == pytest.approx(2 * 63 / 65, abs=1e-9)
    assert found["bit0_weight"] == pytest.approx(63 / 65, abs=1e-9)


def test_backward_dac_gives_negative_weights():
    found = tester.dac_figures(ideal_levels(-0.9))
    assert found["trim_step_mv"] == pytest.approx(-0.9, abs=1e-9)
    for bit in range(6):
        assert found[f"bit{bit}_weight"] == pytest.approx(-1.0, abs=1e-9)
    assert found["carry_31_32"] == pytest.approx(-1.0, abs=1e-9)
    assert found["trim_range_mv"] == pytest.approx(27.9, abs=1e-9)


def test_backward_bit_gives_a_negative_weight():
    found = tester.dac_figures(ideal_levels(1.0, scale={2: -1.0}))
    assert found["trim_step_mv"] == pytest.approx(55 / 63, abs=1e-9)
    assert found["bit2_weight"] == pytest.approx(-63 / 55, abs=1e-9)


@pytest.mark.parametrize("scale, expected", [
    ({4: 0.25}, 19.0),        # upper half 1 + 2 + 4 + 8 + 4 = 19 units, lower 32
    ({5: 2 / 3}, 64 / 3),     # upper half 31 units, lower 21.3
])
@pytest.mark.parametrize("step", [1.0, -1.0])
def test_dac_range_is_the_lesser_half(scale, expected, step):
    found = tester.dac_figures(ideal_levels(step, scale=scale))
    assert found["trim_range_mv"] == pytest.approx(expected, abs=1e-9)


def test_dead_dac_has_no_weights():
    found = tester.dac_figures(dict.fromkeys(tester.DAC_CODES, 1.3))
    assert found["trim_step_mv"] == 0
    assert all(found[f"bit{bit}_weight"] is None for bit in range(6))
    assert found["carry_31_32"] is None
    assert found["trim_range_mv"] == 0


def test_dac_figures_need_every_code_as_a_number():
    levels = ideal_levels()
    del levels[31]
    with pytest.raises(CaptureError, match="codes \\[0, 1, 2, 4, 8, 16, 31, 32, 63\\]"):
        tester.dac_figures(levels)
    with pytest.raises(CaptureError, match="non-finite level at code 8"):
        tester.dac_figures({**ideal_levels(), 8: math.nan})
    with pytest.raises(CaptureError, match="need a number"):
        tester.dac_figures({**ideal_levels(), 4: "x"})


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


@pytest.mark.parametrize("value, passed", [(0.7, True), (-0.7, True), (1.5, True), (-1.5, True),
                                           (0.69, False), (-0.69, False), (1.51, False),
                                           (-1.51, False), (0.0, False), (None, False)])
def test_row_two_sided_magnitude_limit(value, passed):
    row = Row("trim_step_mv", value, "mV", minimum=0.7, maximum=1.5, magnitude=True)
    assert row.passed is passed
    assert row.limit == "0.7 <= |trim_step_mv| <= 1.5 mV"


@pytest.mark.parametrize("value, passed", [(1.0, True), (0.95, True), (1.05, True), (0.89, False),
                                           (1.11, False), (-1.0, False), (0.0, False)])
def test_bit_weight_rows_hold_the_tolerance(value, passed):
    bounds = tester._limits(Limits())
    row = Row("bit3_weight", value, "", **bounds["bit3_weight"])
    assert row.passed is passed
    assert row.limit == "0.9 <= bit3_weight <= 1.1"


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
    # the DAC: bit k moves the output by step_mv * 2^k * bit_scale[k]; stuck holds (bit, level)
    # pairs; state a reads the DAC's move (1 + dac_split) times, state b (1 - dac_split) times
    bit_scale: tuple = (1.0,) * 6
    stuck: tuple = ()
    dac_split: float = 0.0

    def dac_mv(self, code):
        stuck = dict(self.stuck)
        return sum(stuck.get(bit, (code >> bit) & 1) * self.step_mv * 2**bit * self.bit_scale[bit]
                   for bit in range(6))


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
        # cycles of the last change of held state and of the code at the DAC, and for each
        # capture the cycles since each
        self.hold_changed = 0
        self.code_changed = 0
        self.ages = {}
        self.taken_at = {}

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
        if pin == "test_hold" and value != self.pins[pin]:
            self.hold_changed = self.cycle
        code = self.code()
        self.pins[pin] = value
        if self.code() != code:
            self.code_changed = self.cycle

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
        state = self.pins["test_hold"]
        move = part.dac_mv(self.code()) - part.dac_mv(part.picked)
        dc = part.offset_mv + move * {1: 1 + part.dac_split, 2: 1 - part.dac_split}.get(state, 1.0)
        dc += {1: part.split_mv, 2: -part.split_mv}.get(state, 0.0)
        self.ages[name] = (self.cycle - self.hold_changed, self.cycle - self.code_changed, state,
                           self.code())
        self.taken_at[name] = self.cycle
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
    for bit in range(6):
        assert found[f"bit{bit}_weight"] == pytest.approx(1.0, abs=1e-6)
    assert found["carry_31_32"] == pytest.approx(1.0, abs=1e-6)
    assert found["trim_range_mv"] == pytest.approx(27.9, abs=1e-6)
    assert found["return_cycles"] == 17
    assert found["gain_db"] == pytest.approx(9.8, abs=1e-6)
    assert found["gain_change_db"] == pytest.approx(-0.3, abs=1e-6)
    assert found["supply_ma"] == pytest.approx(12.8, abs=1e-6)
    assert report.info["trim_code"] == 29
    assert report.info["gain_m14_db"] == pytest.approx(9.5, abs=1e-6)
    assert failed(report) == []
    assert report.passed
    assert bench.log[-1] == "power_down"
    assert "overall: PASS" in tester.format_report(report)


@pytest.mark.parametrize("change, figure, value", [
    ({"offset_mv": -0.8, "split_mv": -2.9}, "offset_mv", -0.8),
    ({"step_mv": 1.2}, "trim_step_mv", 1.2),
    ({"step_mv": 0.72}, "trim_range_mv", 0.72 * 31),
    ({"step_mv": 1.48}, "trim_step_mv", 1.48),
    ({"bit_scale": (1.08, 0.93, 1.0, 1.0, 1.0, 1.0)}, "bit0_weight", 1.08 * 63 / 62.94),
    ({"compression_db": -0.4}, "gain_change_db", 0.4),
    ({"picked": 1}, "trim_step_mv", 0.9),
    ({"picked": 63}, "offset_mv", 0.8),
    ({"picked": 0, "offset_mv": -2.9}, "offset_mv", -2.9),
])
def test_signs_and_edges_pass(change, figure, value):
    report = tester.run(FakeBench(Part(**change)))
    assert figures(report)[figure] == pytest.approx(value, abs=1e-6)
    assert report.passed


@pytest.mark.parametrize("change, figure", [
    ({"offset_mv": 3.2}, "offset_mv"),
    ({"offset_mv": -3.2}, "offset_mv"),
    ({"step_mv": 1.52}, "trim_step_mv"),
    ({"bit_scale": (1.12, 1.0, 1.0, 1.0, 1.0, 1.0)}, "bit0_weight"),
    ({"bit_scale": (1.0, 0.85, 1.0, 1.0, 1.0, 1.0)}, "bit1_weight"),
    ({"bit_scale": (1.0, 1.0, 1.0, 1.0, 1.0, 1.03)}, "carry_31_32"),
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


DAC_ROWS = ["trim_step_mv", *(f"bit{bit}_weight" for bit in range(6)), "carry_31_32",
            "trim_range_mv"]


@pytest.mark.parametrize("picked, offset", [(63, 2.5), (0, -2.9), (29, 0.8)])
def test_dead_dac_fails(picked, offset):
    # the old step row passed this part whenever its raw offset was within 3 mV
    report = tester.run(FakeBench(Part(step_mv=0.0, picked=picked, offset_mv=offset)))
    found = figures(report)
    assert found["trim_step_mv"] == pytest.approx(0.0, abs=1e-9)
    assert found["trim_range_mv"] == pytest.approx(0.0, abs=1e-9)
    assert failed(report) == DAC_ROWS
    assert report.figure("offset_mv").passed
    assert not report.passed


@pytest.mark.parametrize("bit, stuck_at, picked", [(5, 0, 63), (5, 1, 0), (0, 0, 30), (0, 1, 29),
                                                   (3, 1, 20)])
def test_stuck_bit_fails(bit, stuck_at, picked):
    # the search rails with bit 5 stuck; the offset at the picked code stays within 3 mV
    report = tester.run(FakeBench(Part(stuck=((bit, stuck_at),), picked=picked, offset_mv=1.1)))
    found = figures(report)
    units = 63 - 2**bit
    assert found["trim_step_mv"] == pytest.approx(0.9 * units / 63, abs=1e-9)
    assert found[f"bit{bit}_weight"] == pytest.approx(0.0, abs=1e-9)
    others = [bit_ for bit_ in range(6) if bit_ != bit]
    for other in others:
        assert found[f"bit{other}_weight"] == pytest.approx(63 / units, abs=1e-9)
    assert f"bit{bit}_weight" in failed(report)
    assert report.figure("offset_mv").passed
    assert not report.passed


def test_stuck_top_bit_fails_every_dac_row():
    for stuck_at, picked in [(0, 63), (1, 0)]:
        report = tester.run(FakeBench(Part(stuck=((5, stuck_at),), picked=picked)))
        found = figures(report)
        # carry: 0 - 31 units, in steps of 31 / 63 units
        assert found["carry_31_32"] == pytest.approx(-63.0, abs=1e-9)
        assert found["trim_range_mv"] == pytest.approx(0.0, abs=1e-9)
        assert failed(report) == DAC_ROWS


def test_weak_bit_fails():
    report = tester.run(FakeBench(Part(bit_scale=(1.0, 1.0, 1.0, 0.6, 1.0, 1.0))))
    found = figures(report)
    # 59.8 units over 63 codes: bit 3 gives 0.6 * 63 / 59.8 of its share, the others 63 / 59.8
    assert found["bit3_weight"] == pytest.approx(0.6 * 63 / 59.8, abs=1e-9)
    assert found["bit2_weight"] == pytest.approx(63 / 59.8, abs=1e-9)
    assert found["trim_step_mv"] == pytest.approx(0.9 * 59.8 / 63, abs=1e-9)
    # a gap of 4.2 units at mid-scale
    assert found["carry_31_32"] == pytest.approx(4.2 * 63 / 59.8, abs=1e-9)
    assert failed(report) == ["bit3_weight", "carry_31_32"]


def test_weak_lsb_fails_its_row_only():
    report = tester.run(FakeBench(Part(bit_scale=(0.6, 1.0, 1.0, 1.0, 1.0, 1.0))))
    found = figures(report)
    assert found["bit0_weight"] == pytest.approx(0.6 * 63 / 62.6, abs=1e-9)
    assert found["carry_31_32"] == pytest.approx(1.4 * 63 / 62.6, abs=1e-9)
    assert failed(report) == ["bit0_weight"]


@pytest.mark.parametrize("scale, bit", [(1.25, 0), (0.5, 1), (2.0, 2), (0.5, 4)])
def test_bit_off_by_a_factor_fails(scale, bit):
    bits = [1.0] * 6
    bits[bit] = scale
    report = tester.run(FakeBench(Part(bit_scale=tuple(bits))))
    total = 63 + 2**bit * (scale - 1)
    assert figures(report)[f"bit{bit}_weight"] == pytest.approx(scale * 63 / total, abs=1e-9)
    assert f"bit{bit}_weight" in failed(report)


def test_backward_dac_fails_the_weight_rows():
    report = tester.run(FakeBench(Part(step_mv=-0.9)))
    found = figures(report)
    assert found["trim_step_mv"] == pytest.approx(-0.9, abs=1e-9)
    for bit in range(6):
        assert found[f"bit{bit}_weight"] == pytest.approx(-1.0, abs=1e-9)
    assert found["carry_31_32"] == pytest.approx(-1.0, abs=1e-9)
    assert failed(report) == [f"bit{bit}_weight" for bit in range(6)] + ["carry_31_32"]


def test_backward_bit_fails():
    report = tester.run(FakeBench(Part(bit_scale=(1.0, 1.0, 1.0, 1.0, -1.0, 1.0))))
    found = figures(report)
    assert found["bit4_weight"] == pytest.approx(-63 / 31, abs=1e-9)
    assert "bit4_weight" in failed(report)


def test_wide_carry_fails_its_row_only():
    # bit 5 at 103 %: every weight within 2 %, and a gap of 1.96 units at mid-scale
    report = tester.run(FakeBench(Part(bit_scale=(1.0, 1.0, 1.0, 1.0, 1.0, 1.03))))
    found = figures(report)
    assert found["bit5_weight"] == pytest.approx(1.03 * 63 / 63.96, abs=1e-9)
    assert found["carry_31_32"] == pytest.approx(1.96 * 63 / 63.96, abs=1e-9)
    assert failed(report) == ["carry_31_32"]


def test_non_monotonic_carry_fails_its_row_only():
    # bit 5 at 96.5 %: the carry 30.88 - 31 units, the weights within tolerance
    report = tester.run(FakeBench(Part(bit_scale=(1.0, 1.0, 1.0, 1.0, 1.0, 0.965))))
    found = figures(report)
    assert found["carry_31_32"] == pytest.approx(-0.12 * 63 / 61.88, abs=1e-9)
    assert failed(report) == ["carry_31_32"]
    # bit 5 at 98 %: a carry of 0.36 units, positive but under half a step
    report = tester.run(FakeBench(Part(bit_scale=(1.0, 1.0, 1.0, 1.0, 1.0, 0.98))))
    assert figures(report)["carry_31_32"] == pytest.approx(0.36 * 63 / 62.36, abs=1e-9)
    assert failed(report) == ["carry_31_32"]


@pytest.mark.parametrize("step, passed", [(0.64, False), (0.66, True)])
def test_short_range_fails(step, passed):
    # 31 steps above mid code: 19.84 and 20.46 mV; the step row alone would fail below 0.7 mV
    report = tester.run(FakeBench(Part(step_mv=step)))
    assert figures(report)["trim_range_mv"] == pytest.approx(31 * step, abs=1e-9)
    assert report.figure("trim_range_mv").passed is passed
    assert not report.figure("trim_step_mv").passed


def test_dac_levels_average_the_held_states():
    # state a alone would give a step of 1.17 mV and state b 0.63 mV
    report = tester.run(FakeBench(Part(dac_split=0.3)))
    found = figures(report)
    assert found["trim_step_mv"] == pytest.approx(0.9, abs=1e-9)
    assert found["trim_range_mv"] == pytest.approx(27.9, abs=1e-9)
    assert report.passed


def test_dac_reads_are_settled_in_both_states():
    bench = FakeBench(Part())
    tester.run(bench)
    reads = {name: age for name, age in bench.ages.items() if name.startswith("code_")}
    assert sorted(reads) == sorted(f"code_{state}_{code}" for state in "ab"
                                   for code in tester.DAC_CODES)
    for name, (since_hold, since_code, state, code) in reads.items():
        _, letter, number = name.split("_")
        assert (state, code) == ({"a": 1, "b": 2}[letter], int(number))
        # a held level settles over about 80 ns, a code over a clock or two
        assert since_hold >= 16, name
        assert since_code >= 4, name
    # both states and all codes in 124 cycles, from the first code's change to the last read
    first = bench.taken_at["code_a_0"] - tester.CODE_SETTLE
    last = bench.taken_at["code_b_0"] + tester.CODE_WINDOW
    assert last - first == 124
    assert [entry for entry in bench.log if entry.startswith("capture code_")] == \
        [f"capture code_a_{code}" for code in tester.DAC_CODES] + \
        [f"capture code_b_{code}" for code in tester.DAC_CODES[::-1]]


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
    ("code_a_31", _nan, "capture code_a_31, out: .*non-finite"),
    ("code_b_0", _empty, "capture code_b_0, out: empty"),
    ("code_b_63", _garbled, "capture code_b_63, out: garbled"),
    ("code_a_1", lambda taken: None, "capture code_a_1: missing"),
    ("code_b_32", lambda taken: {}, "capture code_b_32: no out record"),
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


def _decoded(deck, code):
    """Each bit the deck's b-sources give at a code, from their expressions."""
    bits = []
    for bit in range(6):
        line = next(line for line in deck.splitlines() if line.startswith(f"bd{bit} "))
        expression = line.split(" v = ", 1)[1].replace("v(code)", repr(float(code)))
        bits.append(eval(expression, {"floor": math.floor}) / tester_netlist.VDD)
    return bits


def test_dac_sample_deck_decodes_every_code():
    deck = tester_netlist.dac_sample_deck("nokit", 3, 7)
    lines = deck.splitlines()
    assert lines[0].startswith("taiquad tester dac sample: 3 trim_dac draws")
    assert ".option seed=7" in lines
    assert "mos_tt_mismatch" in deck
    assert sum(line.startswith("xdac") for line in lines) == 3
    assert "dc vcode 0 63 1" in lines
    for code in range(64):
        assert _decoded(deck, code) == [(code >> bit) & 1 for bit in range(6)], code


def sample_table(draws):
    """A dc sweep table of draws, each a tuple of six bit currents, A."""
    table = {"v-sweep": np.arange(64, dtype=float)}
    for index, currents in enumerate(draws):
        into_p = np.array([sum(current for bit, current in enumerate(currents) if code >> bit & 1)
                           for code in range(64)])
        table[f"i(vp{index})"] = into_p
        table[f"i(vn{index})"] = sum(currents) + 1.6e-6 - into_p
    return table


def test_dac_sample_figures_and_failures():
    unit = 1.6e-6
    good = tuple(unit * 2**bit for bit in range(6))
    weak = tuple(unit * 2**bit * (0.6 if bit == 3 else 1.0) for bit in range(6))
    found = tester_netlist.sample_figures(sample_table([good, weak, good]), 3)
    assert sorted(found) == [f"bit{bit}_weight" for bit in range(6)] + ["carry_31_32"]
    assert found["bit3_weight"] == pytest.approx([1.0, 0.6 * 63 / 59.8, 1.0], abs=1e-9)
    assert found["carry_31_32"] == pytest.approx([1.0, 4.2 * 63 / 59.8, 1.0], abs=1e-9)

    # the weak draw fails two rows and counts once
    text, failing = tester_netlist.format_sample(found)
    assert failing == 1
    assert "0.9 <= bit3_weight <= 1.1" in text
    _, failing = tester_netlist.format_sample(
        tester_netlist.sample_figures(sample_table([good, good]), 2))
    assert failing == 0


def test_dac_sample_needs_every_code():
    table = sample_table([tuple(1.6e-6 * 2**bit for bit in range(6))])
    table = {name: column[:-1] for name, column in table.items()}
    with pytest.raises(tester_netlist.NetlistError, match="every code"):
        tester_netlist.sample_figures(table, 1)


def test_dac_sample_without_the_kit_fails(tmp_path):
    with pytest.raises(tester_netlist.NetlistError, match="nokit.*no such file"):
        tester_netlist.sample_dac(tmp_path / "out", tmp_path / "nokit", 4, 1)
