import pytest

from taiquad import decks
from taiquad.measure import MeasureError

MACRO = (decks.BENCHES / "macro.inc").read_text()
LOGIC = (decks.BENCHES / "search_logic.inc").read_text()


def test_macro_gets_its_reference_replaced():
    body = decks.macro("pwl(0 5e-05)")
    assert "iref 0 ibias pwl(0 5e-05)" in body
    assert ".include" not in body and "iref vdd" not in body


def test_macro_keeps_its_reference_by_default():
    assert "iref vdd ibias 50u" in decks.macro()


def test_macro_writes_out_the_stage_or_leaves_it_off():
    stage = decks.stage()
    assert "xrbb out_p out_n 0 rppd" in stage
    assert stage in decks.macro()
    body = decks.macro(with_stage=False)
    assert "xcl_p" not in body and "xrbb" not in body
    assert "vdd vdd 0 {vdd}" in body and ".nodeset" in body


@pytest.mark.parametrize("change, found", [
    ((".include ../circuits", "* include ../circuits"), "0 netlist"),
    ((".include stage.inc", "* include stage.inc"), "0 stage"),
    (("iref vdd ibias", "* iref vdd ibias"), "0 reference"),
])
def test_macro_without_a_part_fails(change, found):
    with pytest.raises(MeasureError, match=found):
        decks.macro(text=MACRO.replace(*change))


def test_logic_image_is_given_by_the_deck():
    assert 'sim_args=["./trim_search.vvp"]' in decks.logic("./trim_search.vvp")
    with pytest.raises(MeasureError, match="image path"):
        decks.logic("./trim_search.vvp", text=LOGIC.replace("$ROOT", "/elsewhere"))
