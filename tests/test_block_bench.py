from pathlib import Path

import pytest

from taiquad.block_bench import figures, rewrite
from taiquad.measure import MeasureError

CASES = Path(__file__).resolve().parent / "cases" / "block_bench"


def rewritten(deck):
    return rewrite(deck, "/run/header.spice", "/run/cells.spice", "/kit/cells.spice", 0.38)


def test_rewrite_takes_the_corner():
    lines = rewritten((CASES / "deck.sp").read_text()).splitlines()
    assert lines[:4] == ["block bench for the rewrite test", ".include /run/header.spice",
                         ".include /run/cells.spice", ".include /kit/cells.spice"]
    assert ".param supply={vdd} common={vdd - 0.38}" in lines
    assert ".option method=gear reltol=1e-4" in lines
    assert "vsupply vdd 0 {supply}" in lines
    for dropped in (".lib", ".temp", ".option seed", ".include sg13g2", ".include ../"):
        assert not any(line.startswith(dropped) for line in lines), dropped


def test_rewrite_needs_exactly_one_supply_line():
    deck = (CASES / "deck.sp").read_text()
    with pytest.raises(MeasureError, match="2 lines set the supply"):
        rewritten(deck + ".param supply=1.1 common=0.7\n")
    with pytest.raises(MeasureError, match="0 lines set the supply"):
        rewritten(deck.replace(".param supply=1.2 common=0.8", ""))
    with pytest.raises(MeasureError, match="unexpected parameter line"):
        rewritten(deck.replace("common=0.8", "common=0.8 depth=2"))
    with pytest.raises(MeasureError, match="empty"):
        rewritten("")


def test_figures_from_the_log():
    found = figures((CASES / "run.log").read_text())
    assert found == {
        "trip_swap_low_mv": 1.2158,
        "trip_swap_high_mv": -0.4834,
        "residual_after_swap_mv": 0.3662,
        "failures": 2,
        "worst_delay_ps": 885.8,
        "energy_pj": 0.281,
    }


def test_worst_delay_in_either_order():
    log = (CASES / "run.log").read_text()
    first, second = "swap 0 failures 0 worst_delay_ps 612.5", "swap 1 failures 2 worst_delay_ps 885.8"
    swapped = log.replace(first, "@").replace(second, first).replace("@", second)
    assert figures(swapped)["worst_delay_ps"] == 885.8


def test_garbled_log_fails():
    log = (CASES / "run.log").read_text()
    with pytest.raises(MeasureError, match="1 pattern runs"):
        figures(log.replace("swap 1 failures 2 worst_delay_ps 885.8", ""))
    with pytest.raises(MeasureError, match="energy_pj"):
        figures(log.replace("energy_pj 0.281", "energy 0.281"))
    with pytest.raises(MeasureError, match="not a number"):
        figures(log.replace("1.2158", "1.2l58"))
    with pytest.raises(MeasureError, match="non-finite"):
        figures(log.replace("885.8", "inf"))
