from pathlib import Path

import pytest

from taiquad import decks, logic_bench
from taiquad.logic_bench import (Analog, BenchError, Case, Report, cases, clock_counts, deck, failures,
                                 pass_code, ports, predicted_search, read_trace, sequence_faults, summary,
                                 unknown_outputs)
from taiquad.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "logic"
RTL_TEXT = logic_bench.RTL.read_text()
TIMING = clock_counts(RTL_TEXT)

MODULE = """module small (
    input  logic       clk,
    input  logic [2:0] level,
    output logic       done,
    output logic [1:0] code
);
endmodule
"""


def test_ports_in_order_msb_first():
    assert ports(MODULE) == (["clk", "level2", "level1", "level0"], ["done", "code1", "code0"])
    with pytest.raises(BenchError, match="no ports"):
        ports("module empty; endmodule")


def test_clock_counts_need_every_parameter():
    assert TIMING["RECOVERY_CLOCKS"] == 16
    with pytest.raises(BenchError, match="RECOVERY_CLOCKS"):
        clock_counts(RTL_TEXT.replace("RECOVERY_CLOCKS = 16", "RECOVERY = 16"))


def test_search_length_from_the_counts():
    assert logic_bench.search_clocks(TIMING) == (200, 216)


def test_unknown_outputs_line():
    assert unknown_outputs("checked 188 times\nunknown_outputs = 0\n") == 0
    assert unknown_outputs("unknown_outputs = 3\n") == 3
    for text in ("checked 188 times\n", "unknown_outputs = x\n", "unknown_outputs = 0\nunknown_outputs = 0\n",
                 "unknown_outputs = -1\n"):
        with pytest.raises(BenchError):
            unknown_outputs(text)


def test_failures_count_fail_lines_only():
    report = Report()
    report.check("offset", "code", True, "code 26, expected 26")
    report.check("offset", "passes", False, "pass codes 0 and 27, expected 25 and 27")
    report.check("reset", "sequence", False, "3 faults")
    assert failures(report.lines) == 2
    assert failures(["FAILURE to start", "PASS a b: FAIL in the detail"]) == 0
    assert summary(report, 2, 1) == ["cases = 2", "checks = 3", "failures = 2", "unknown_outputs = 1"]


def outputs():
    return ports(RTL_TEXT)[1]


def test_trace_levels():
    trace = read_trace(CASES / "trace.txt", outputs(), 4)
    assert trace[0]["lo_enable"] == 0
    for row in trace.rows()[1:]:
        assert row == dict(logic_bench.RESET_VALUES, decision=0)
    assert trace.difference[2] == pytest.approx(5.6)


def test_trace_must_cover_the_run(tmp_path):
    with pytest.raises(MeasureError, match="before sample 5"):
        read_trace(CASES / "trace.txt", outputs(), 5)


def test_garbled_trace_fails(tmp_path):
    lines = (CASES / "trace.txt").read_text().splitlines()
    broken = tmp_path / "trace.txt"

    broken.write_text("\n".join([lines[0].replace("v(strobe)", "v(strobe2)")] + lines[1:]) + "\n")
    with pytest.raises(MeasureError, match="no column v\\(strobe\\)"):
        read_trace(broken, outputs(), 4)

    broken.write_text("\n".join(lines[:5] + [lines[5].rsplit(maxsplit=1)[0]] + lines[6:]) + "\n")
    with pytest.raises(MeasureError, match="fields"):
        read_trace(broken, outputs(), 4)

    broken.write_text("\n".join(lines[:5] + [lines[5].replace("e+00", "e+0x", 1)] + lines[6:]) + "\n")
    with pytest.raises(MeasureError):
        read_trace(broken, outputs(), 4)

    broken.write_text(lines[0] + "\n")
    with pytest.raises(MeasureError, match="no data rows"):
        read_trace(broken, outputs(), 4)


def test_middle_level_is_unknown():
    assert [logic_bench.level(value) for value in (0.0, 0.3, 0.6, 0.9, 1.2)] == [0, 0, None, 1, 1]


def reception(**changes):
    return {**logic_bench.RESET_VALUES, "decision": 0, **changes}


def faults(rows):
    return [text for _, text in sequence_faults(rows, 1, len(rows) - 1, 5, 16)]


def test_sequence_rules():
    assert faults([reception()] * 4) == []
    assert faults([reception(), reception(lo_enable=0), reception(lo_enable=0, clamp_p=1)]) == []
    assert faults([reception(), reception(lo_enable=0, clamp_p=1)]) == ["clamp rose as lo_enable fell"]
    assert faults([reception(lo_enable=0, clamp_n=1), reception()]) == ["lo_enable rose as a clamp released"]
    assert "sample_a outside state a" in faults([reception(), reception(sample_a=1)])
    assert faults([reception(), reception(trim_code=None)]) == ["unknown output"]
    assert "cal_done 0 clocks after lo_enable rose" in faults([reception(lo_enable=0), reception(cal_done=1)])
    assert faults([reception(), reception(decision=1)]) == ["decision moved between strobes"]
    assert faults([reception(), reception(decision=1, strobe=1)]) == ["strobe without a finished share"]


def test_predicted_search():
    trials, passes, final = predicted_search(Analog(offset=5.6, comparator=1.0))
    assert trials[:3] == [32, 32, 16] and len(trials) == 13
    assert passes == [25, 27] and final == 26
    assert predicted_search(Analog(offset=-40.6))[1:] == ([63, 63], 63)
    assert predicted_search(Analog(offset=40.6))[1:] == ([0, 0], 0)

    # the split cancels, the comparator offset and the injection move the passes apart
    assert predicted_search(Analog(offset=3.4, split=12.4))[1] == predicted_search(Analog(offset=3.4))[1]
    assert predicted_search(Analog(offset=3.4, injection=2.95))[1] == [25, 31]


def test_pass_code_reads_the_last_decision():
    assert pass_code(0b011001, 1, 0) == 0b011000
    assert pass_code(0b011001, 0, 0) == 0b011001
    assert pass_code(0b011001, 0, 1) == 0b011000


# a decision within a fraction of a step of its threshold could go either way in the models
def test_cases_decide_clearly():
    for case in cases(TIMING):
        analog = case.analog
        trials, _, _ = predicted_search(analog)
        for position, trial in enumerate(trials[1:]):
            sign = -1.0 if position >= 6 else 1.0
            shared = sign * (analog.held(trial, "a") + analog.held(trial, "b")) / 2
            assert abs(shared + analog.injection + analog.comparator) >= 0.2, (case.name, trial)


def test_case_names_are_unique():
    names = [case.name for case in cases(TIMING)]
    assert len(names) == len(set(names))


# the wiring's pin order is that of benches/search_logic.inc, which test_trim_search checks
def test_deck_wires_the_logic_as_the_benches_do():
    inputs, outputs = ports(RTL_TEXT)
    case = Case("example", Analog(offset=1.4, comparator=-2.0), 30)
    case.set("cal_start", 6, 1)
    text = deck(case, inputs, outputs)
    lines = text.splitlines()
    assert lines[0] == "taiquad logic: example"
    assert decks.logic("trim_search.vvp") in text
    assert 'sim_args=["trim_search.vvp"]' in text
    assert ".param vdd=1.2" in lines
    assert "set num_threads=1" in lines
    assert "v_cal_start cal_start 0 pwl(0n 0 31n 0 31.05n 1.2)" in lines
    assert "v_rst_n rst_n 0 pwl(0n 0 11n 0 11.05n 1.2)" in lines
    with pytest.raises(BenchError, match="no logic input"):
        case.set("start", 8, 1)
        deck(case, inputs, outputs)
