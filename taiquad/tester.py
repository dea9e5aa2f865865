import abc
import math
from dataclasses import dataclass, field

import numpy as np

from taiquad import measure

INPUTS = {"rst_n": 1, "cal_start": 1, "test_override": 1, "test_code": 63, "test_hold": 3}
OUTPUTS = {"cal_done": 1, "trim_code": 63}
PROBES = ("out", "rf", "idd")

REFERENCE = 50e-6
SOURCE_OHMS = 50.0
F_RF = 5.3e9
F_LO = 5.295e9
RF_SMALL_DBM = -40.0
RF_LARGE_DBM = -14.0
LO_DBM = 0.0

# waits and windows, in clock cycles
POWER_SETTLE = 20
IDLE_WINDOW = 10
RESET_CYCLES = 2
START_CYCLES = 2
# The search and the lo recovery after it take a little over 200 cycles, fixed by the logic. A
# held level settles over about 80 ns after a change of state, so each state is read that late.
SEARCH_BOUND = 256
HOLD_SETTLE = 16
HELD_WINDOW = 4
# A test code reaches the DAC one clock after the pin and its level settles within the next.
CODE_SETTLE = 4
CODE_WINDOW = 2
RETURN_BOUND = 64
RF_SETTLE = 2
BEAT_PERIODS = 1

DAC_BITS = 6
DAC_CODES = (0, 1, 2, 4, 8, 16, 31, 32, 63)

STATE_A = 1
STATE_B = 2
RECEPTION = 0

# A bit high steers its current into out_p, so out_p - out_n rises with the code. Weights and the
# carry are taken in this direction, so a DAC or a bit that runs backwards reads negative.
DAC_SIGN = 1


class CaptureError(Exception):
    pass


@dataclass(frozen=True)
class Capture:
    samples: np.ndarray
    sample_rate: float


class Instrument(abc.ABC):
    """The bench around one part.

    Time passes only while the clock runs (clock, clock_until, capture), in
    cycles of clock_rate. Pin changes and source settings take effect at once.
    A capture records its probes while the clock runs, and record returns the
    records once the instrument has them: "out" and "rf" are differential
    voltages at the output and RF pins (V), "idd" is the supply current (A).
    """

    clock_rate = 200e6

    @abc.abstractmethod
    def power_up(self):
        """Supply on at its nominal voltage, every input low, RF and LO off."""

    @abc.abstractmethod
    def reference(self, current):
        """Current sourced into ibias, A."""

    @abc.abstractmethod
    def drive(self, pin, value):
        """Set an input pin or bus (see INPUTS)."""

    @abc.abstractmethod
    def read(self, pin):
        """Value of an output pin or bus (see OUTPUTS)."""

    @abc.abstractmethod
    def clock(self, cycles):
        """Run the clock for a number of cycles."""

    @abc.abstractmethod
    def rf(self, power_dbm, frequency):
        """RF generator, power available from 50 ohm a side; None switches it off."""

    @abc.abstractmethod
    def lo(self, power_dbm, frequency):
        """LO generator, as rf."""

    @abc.abstractmethod
    def capture(self, name, probes, cycles):
        """Record the probes while the clock runs for a number of cycles."""

    @abc.abstractmethod
    def record(self, name):
        """The records of a capture, a mapping of probe to Capture."""

    def power_down(self):
        pass

    def clock_until(self, pin, value, cycles):
        """Cycles run until pin reads value, or None if it does not within cycles."""
        for count in range(1, cycles + 1):
            self.clock(1)
            if self.read(pin) == value:
                return count
        return None


@dataclass(frozen=True)
class Limits:
    idle_ma: float = 16.0
    offset_mv: float = 3.0
    step_min_mv: float = 0.7
    step_max_mv: float = 1.5
    # Bit 0 is one 0.8 um by 2 um source, so the kit's mismatch gives its weight 1.2 % sigma and
    # the wider bits less (1000 draws of tester_netlist --dac-sample, seed 1). 10 % is over seven
    # sigma of bit 0, and still fails a bit that is missing, a fifth weak or doubled.
    weight_tolerance: float = 0.10
    # The carry is one step plus the DNL at mid-scale, 0.98 step mean and 0.1 sigma in that
    # sample. Half a step either way keeps the DAC monotonic where most parts trim, with no gap
    # there wider than one and a half steps.
    carry_min: float = 0.5
    carry_max: float = 1.5
    range_mv: float = 20.0
    gain_db: float = 8.0
    gain_change_db: float = 1.0
    supply_ma: float = 16.0


@dataclass
class Row:
    figure: str
    value: float | None
    unit: str
    minimum: float | None = None
    maximum: float | None = None
    magnitude: bool = False
    note: str = ""

    @property
    def passed(self):
        if self.value is None or not math.isfinite(self.value):
            return False
        judged = abs(self.value) if self.magnitude else self.value
        if self.minimum is not None and not judged >= self.minimum:
            return False
        if self.maximum is not None and not judged <= self.maximum:
            return False
        return True

    @property
    def limit(self):
        name = f"|{self.figure}|" if self.magnitude else self.figure
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} <= {name} <= {self.maximum:g} {self.unit}".strip()
        if self.minimum is not None:
            return f"{name} >= {self.minimum:g} {self.unit}".strip()
        return f"{name} <= {self.maximum:g} {self.unit}".strip()


@dataclass
class Report:
    rows: list = field(default_factory=list)
    info: dict = field(default_factory=dict)

    @property
    def passed(self):
        return bool(self.rows) and all(row.passed for row in self.rows)

    def figure(self, name):
        return next(row for row in self.rows if row.figure == name)


FIGURES = [
    ("idle_supply_ma", "mA"),
    ("search_cycles", "cycles"),
    ("offset_mv", "mV"),
    ("trim_step_mv", "mV"),
    *((f"bit{bit}_weight", "") for bit in range(DAC_BITS)),
    ("carry_31_32", "steps"),
    ("trim_range_mv", "mV"),
    ("return_cycles", "cycles"),
    ("gain_db", "dB"),
    ("gain_change_db", "dB"),
    ("supply_ma", "mA"),
]


# records

def checked(name, records, probe, periods_of=None):
    """Samples of one probe of a capture, or CaptureError saying what is wrong.

    With periods_of (Hz), the record must hold at least one whole period of it.
    """
    where = f"capture {name}"
    if records is None:
        raise CaptureError(f"{where}: missing")
    try:
        capture = records[probe]
    except (KeyError, TypeError, IndexError):
        raise CaptureError(f"{where}: no {probe} record") from None
    if capture is None:
        raise CaptureError(f"{where}: no {probe} record")

    where = f"capture {name}, {probe}"
    try:
        samples = np.asarray(capture.samples, dtype=float)
        rate = float(capture.sample_rate)
    except (AttributeError, TypeError, ValueError):
        raise CaptureError(f"{where}: garbled, not numbers with a sample rate") from None
    if samples.ndim != 1:
        raise CaptureError(f"{where}: garbled, {samples.ndim}-dimensional samples")
    if samples.size == 0:
        raise CaptureError(f"{where}: empty")
    if not (math.isfinite(rate) and rate > 0):
        raise CaptureError(f"{where}: garbled, sample rate {rate:g} Hz")
    bad = np.flatnonzero(~np.isfinite(samples))
    if bad.size:
        raise CaptureError(f"{where}: {bad.size} non-finite samples, the first at {bad[0]}")
    if periods_of is not None and samples.size < rate / periods_of * (1 - 1e-9):
        raise CaptureError(f"{where}: {samples.size / rate:.4g} s, shorter than one "
                           f"{periods_of / 1e6:g} MHz period")
    return samples, rate


def level(name, records, probe="out"):
    samples, _ = checked(name, records, probe)
    return float(np.mean(samples))


def supply_ma(name, records):
    samples, rate = checked(name, records, "idd")
    if samples.size < 2:
        raise CaptureError(f"capture {name}, idd: one sample, no window to average over")
    t = np.arange(samples.size) / rate
    return measure.average_current_ma(t, samples, t[0], t[-1])


def tone_amplitude(samples, rate, frequency, count):
    """Peak amplitude of frequency over the first count samples, a whole number of its periods."""
    phase = 2 * np.pi * frequency / rate * np.arange(count)
    return 2 * abs(np.sum(samples[:count] * np.exp(-1j * phase))) / count


def beat_gain_db(name, records, f_rf, f_if):
    """Gain from the RF pins to the output beat over the whole beat periods of the records."""
    out, out_rate = checked(name, records, "out", periods_of=f_if)
    rf, rf_rate = checked(name, records, "rf", periods_of=f_if)
    if out_rate != rf_rate or out.size != rf.size:
        raise CaptureError(f"capture {name}: out and rf records differ in rate or length")

    ratio = f_rf / f_if
    if abs(ratio - round(ratio)) > 1e-6 * ratio:
        raise CaptureError(f"capture {name}: {f_rf:g} Hz is not a whole multiple of {f_if:g} Hz")
    per_period = out_rate / f_if
    if abs(per_period - round(per_period)) > 1e-6:
        raise CaptureError(f"capture {name}: {out_rate:g} samples/s is not a whole number of "
                           f"samples a {f_if / 1e6:g} MHz period")
    periods = int(out.size // round(per_period))
    count = periods * round(per_period)

    signal = tone_amplitude(out, out_rate, f_if, count)
    drive = tone_amplitude(rf, rf_rate, f_rf, count)
    if not drive > 0:
        raise CaptureError(f"capture {name}, rf: no {f_rf / 1e9:g} GHz component")
    if not signal > 0:
        raise CaptureError(f"capture {name}, out: no {f_if / 1e6:g} MHz component")
    return 20 * math.log10(signal / drive)


def dac_figures(levels):
    """Figures of the DAC from its level in mV at each of DAC_CODES.

    The step is the signed slope from code 0 to 63. Bit k's weight is level(2^k) - level(0) over
    2^k steps taken in the direction DAC_SIGN, and the carry is level(32) - level(31) in the same
    steps. The range is the lesser half, from code 32 to either end. Weights and carry are None
    when codes 0 and 63 give the same level.
    """
    try:
        values = {int(code): float(levels[code]) for code in DAC_CODES}
    except (KeyError, TypeError, ValueError):
        raise CaptureError(f"dac levels: need a number at each of codes {list(DAC_CODES)}") from None
    bad = [code for code, value in values.items() if not math.isfinite(value)]
    if bad:
        raise CaptureError(f"dac levels: non-finite level at code {bad[0]}")

    top = 2**DAC_BITS - 1
    mid = 2 ** (DAC_BITS - 1)
    step = (values[top] - values[0]) / top
    figures = {"trim_step_mv": step}
    unit = DAC_SIGN * abs(step)
    for bit in range(DAC_BITS):
        weight = values[2**bit] - values[0]
        figures[f"bit{bit}_weight"] = weight / (2**bit * unit) if unit else None
    figures["carry_31_32"] = (values[mid] - values[mid - 1]) / unit if unit else None
    figures["trim_range_mv"] = min(abs(values[top] - values[mid]), abs(values[mid] - values[0]))
    return figures


def amplitude(power_dbm, ohms=SOURCE_OHMS):
    """Open-circuit amplitude a side of a differential source of power_dbm available."""
    return math.sqrt(4 * ohms * 1e-3 * 10 ** (power_dbm / 10))


def _output(instrument, pin):
    value = instrument.read(pin)
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) \
            or not 0 <= value <= OUTPUTS[pin]:
        raise CaptureError(f"pin {pin}: read {value!r}, not a value from 0 to {OUTPUTS[pin]}")
    return int(value)


# procedure

def _limits(limits):
    return {
        "idle_supply_ma": {"maximum": limits.idle_ma},
        "search_cycles": {"maximum": START_CYCLES + SEARCH_BOUND},
        "offset_mv": {"maximum": limits.offset_mv, "magnitude": True},
        "trim_step_mv": {"minimum": limits.step_min_mv, "maximum": limits.step_max_mv,
                         "magnitude": True},
        **{f"bit{bit}_weight": {"minimum": 1 - limits.weight_tolerance,
                                "maximum": 1 + limits.weight_tolerance} for bit in range(DAC_BITS)},
        "carry_31_32": {"minimum": limits.carry_min, "maximum": limits.carry_max},
        "trim_range_mv": {"minimum": limits.range_mv, "magnitude": True},
        "return_cycles": {"maximum": RETURN_BOUND},
        "gain_db": {"minimum": limits.gain_db},
        "gain_change_db": {"maximum": limits.gain_change_db, "magnitude": True},
        "supply_ma": {"maximum": limits.supply_ma},
    }


def run(instrument, limits=Limits()):
    """Production test of one part; returns a Report, or raises CaptureError on a bad record."""
    bounds = _limits(limits)
    rows = {}

    def judge(figure, value, note=""):
        rows[figure] = Row(figure, value, dict(FIGURES)[figure], note=note, **bounds[figure])

    report = Report()
    try:
        _procedure(instrument, report, judge)
    finally:
        instrument.power_down()
    for figure, unit in FIGURES:
        if figure not in rows:
            note = "not measured, the search did not end"
            rows[figure] = Row(figure, None, unit, note=note, **bounds[figure])
    report.rows = [rows[figure] for figure, _ in FIGURES]
    return report


def _procedure(instrument, report, judge):
    # power and idle current
    instrument.power_up()
    instrument.reference(REFERENCE)
    instrument.clock(POWER_SETTLE)
    instrument.capture("idle", ["idd"], IDLE_WINDOW)

    # search
    instrument.drive("rst_n", 0)
    instrument.clock(RESET_CYCLES)
    instrument.drive("rst_n", 1)
    instrument.clock(RESET_CYCLES)
    early = _output(instrument, "cal_done")
    instrument.drive("cal_start", 1)
    instrument.clock(START_CYCLES)
    instrument.drive("cal_start", 0)
    waited = instrument.clock_until("cal_done", 1, SEARCH_BOUND)

    judge("idle_supply_ma", supply_ma("idle", instrument.record("idle")))
    if early:
        judge("search_cycles", None, "cal_done high after reset")
        return
    if waited is None:
        bound = START_CYCLES + SEARCH_BOUND
        judge("search_cycles", None, f"cal_done still low {bound} cycles after cal_start")
        return
    judge("search_cycles", START_CYCLES + waited)

    picked = _output(instrument, "trim_code")
    report.info["trim_code"] = picked

    # held states at the picked code, each read a settling time after a change from the other
    instrument.drive("test_hold", STATE_A)
    instrument.clock(HOLD_SETTLE)
    instrument.drive("test_hold", STATE_B)
    instrument.clock(HOLD_SETTLE)
    instrument.capture("held_b", ["out"], HELD_WINDOW)
    instrument.drive("test_hold", STATE_A)
    instrument.clock(HOLD_SETTLE)
    instrument.capture("held_a", ["out"], HELD_WINDOW)

    # dac codes, up in state a and down in state b
    instrument.drive("test_override", 1)
    for state, codes in (("a", DAC_CODES), ("b", DAC_CODES[::-1])):
        if state == "b":
            instrument.drive("test_hold", STATE_B)
            instrument.clock(HOLD_SETTLE)
        for code in codes:
            instrument.drive("test_code", code)
            instrument.clock(CODE_SETTLE)
            instrument.capture(f"code_{state}_{code}", ["out"], CODE_WINDOW)
    instrument.drive("test_override", 0)
    instrument.drive("test_code", 0)

    # reception
    instrument.drive("test_hold", RECEPTION)
    returned = instrument.clock_until("cal_done", 1, RETURN_BOUND)

    beat = F_RF - F_LO
    cycles = math.ceil(BEAT_PERIODS * instrument.clock_rate / beat - 1e-9)
    instrument.lo(LO_DBM, F_LO)
    instrument.rf(RF_SMALL_DBM, F_RF)
    instrument.clock(RF_SETTLE)
    instrument.capture("gain_m40", ["out", "rf", "idd"], cycles)
    instrument.rf(RF_LARGE_DBM, F_RF)
    instrument.clock(RF_SETTLE)
    instrument.capture("gain_m14", ["out", "rf"], cycles)
    instrument.rf(None, F_RF)
    instrument.lo(None, F_LO)

    # figures
    held_a = level("held_a", instrument.record("held_a"))
    held_b = level("held_b", instrument.record("held_b"))
    judge("offset_mv", measure.held_offset_mv(held_a, 0.0, held_b, 0.0))

    levels = {}
    for code in DAC_CODES:
        held = [level(f"code_{state}_{code}", instrument.record(f"code_{state}_{code}"))
                for state in ("a", "b")]
        levels[code] = measure.held_offset_mv(held[0], 0.0, held[1], 0.0)
    for figure, value in dac_figures(levels).items():
        judge(figure, value, "" if value is not None else "the DAC does not move from 0 to 63")

    if returned is None:
        judge("return_cycles", None, f"cal_done still low {RETURN_BOUND} cycles into reception")
    else:
        judge("return_cycles", returned)

    small = instrument.record("gain_m40")
    large = instrument.record("gain_m14")
    gain_small = beat_gain_db("gain_m40", small, F_RF, beat)
    gain_large = beat_gain_db("gain_m14", large, F_RF, beat)
    report.info["gain_m14_db"] = gain_large
    judge("gain_db", gain_small)
    judge("gain_change_db", gain_large - gain_small)
    judge("supply_ma", supply_ma("gain_m40", small))


def format_report(report):
    lines = [f"{'figure':<16} {'value':>10}  {'limit':<34} result"]
    for row in report.rows:
        value = "none" if row.value is None else f"{row.value:.4g}"
        result = "pass" if row.passed else "FAIL"
        note = f"  ({row.note})" if row.note else ""
        lines.append(f"{row.figure:<16} {value:>10}  {row.limit:<34} {result}{note}")
    for name, value in report.info.items():
        shown = f"{value:.4g}" if isinstance(value, float) else str(value)
        lines.append(f"{name}: {shown}")
    lines.append(f"overall: {'PASS' if report.passed else 'FAIL'}")
    return "\n".join(lines)
