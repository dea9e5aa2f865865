import os

import pytest

from flow import run as flow
from flow.run import FlowError

TIMING = """\
[INFO ORD-0030] Using 1 thread(s).
worst slack max 0.3909
worst slack min 0.1846
Design area 5249 um^2 33% utilization.
"""

DRC_REPORT = """\
violation type: Short
\tsrcs: net:_101_ net:_102_
\tbbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer Metal2
violation type: Metal Spacing
\tsrcs: net:_103_ obs:blockage
\tbbox = ( 40.1, 30.2 ) - ( 40.3, 30.4 ) on Layer Metal3
"""

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 18.
[INFO DRT-0199]   Number of violations = 2.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
[INFO ANT-0001] Found 1 pin violations.
"""


def corner(setup, hold):
    return {"setup": setup, "hold": hold, "area": 5249.0}


# timing report
def test_timing_reads_slacks_and_area():
    assert flow.timing(TIMING) == {"setup": 0.3909, "hold": 0.1846, "area": 5249.0}


@pytest.mark.parametrize("text", [
    "",
    TIMING.replace("worst slack min 0.1846\n", ""),
    TIMING.replace("0.3909", "INF"),
    TIMING.replace("0.1846", "0.18x"),
    TIMING + "worst slack max 0.5\n",
])
def test_timing_refuses_missing_or_garbled(text):
    with pytest.raises(FlowError):
        flow.timing(text)


# worst over corners
@pytest.mark.parametrize("slow, fast, setup, hold", [
    (corner(0.39, 0.18), corner(1.90, -0.05), 0.39, -0.05),
    (corner(-0.20, 0.12), corner(1.90, 0.30), -0.20, 0.12),
])
def test_figures_take_the_worst_corner_in_either_order(slow, fast, setup, hold):
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        values = flow.figures(corners, 2, 1)
        assert values["setup_slack_ns"] == setup
        assert values["hold_slack_ns"] == hold
        assert values["violations"] == 3


# routing reports
def test_drc_counts_violations_that_agree_with_the_log():
    assert flow.drc_violations(DRC_REPORT, ROUTE_LOG) == 2


def test_clean_drc_report_is_empty():
    assert flow.drc_violations("", "[INFO DRT-0199]   Number of violations = 0.\n") == 0


@pytest.mark.parametrize("report, log", [
    (DRC_REPORT, ROUTE_LOG.replace("= 2.", "= 5.")),
    (DRC_REPORT, ""),
    ("<html>not a report</html>\n", ROUTE_LOG),
    ("", ROUTE_LOG),
])
def test_drc_refuses_garbled_or_disagreeing(report, log):
    with pytest.raises(FlowError):
        flow.drc_violations(report, log)


def test_antennas_take_the_last_check():
    assert flow.antenna_violations(ROUTE_LOG) == 1


@pytest.mark.parametrize("log", ["", "[INFO ANT-0002] Found many net violations.\n"])
def test_antennas_refuse_missing_or_garbled(log):
    with pytest.raises(FlowError):
        flow.antenna_violations(log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(FlowError):
        flow.read(tmp_path / "5_route_drc.rpt")


def test_failing_command_fails(tmp_path):
    with pytest.raises(FlowError, match="exited with 1"):
        flow.run(["false"], tmp_path / "false.log", os.environ, tmp_path)
