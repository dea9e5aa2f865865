"""Parts of the sign-off benches' decks for the decks that the Python benches write.

The macro's supply, reference and baseband stage are those of benches/macro.inc and
benches/stage.inc, and the search logic that of benches/search_logic.inc, so that
the Python benches run the same wiring as the sign-off benches.
"""

import re
from pathlib import Path

from taiquad import measure
from taiquad.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# the kit's compiled device models that ngspice loads before a deck with MOS, rppd or cap_cmim
KIT_OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

# the macro as every bench instantiates it
DUT = """xdut vdd 0 ibias rf_p rf_n lo_p lo_n out_p out_n
+ lo_enable clamp_p clamp_n swap sample_a sample_b share strobe
+ code0 code1 code2 code3 code4 code5 decision taiquad"""

NETLIST_INCLUDE = re.compile(r"^\s*\.include\s+\S*taiquad\.sp\s*$", re.IGNORECASE)
STAGE_INCLUDE = re.compile(r"^\s*\.include\s+stage\.inc\s*$", re.IGNORECASE)
REFERENCE = re.compile(r"^\s*iref\s+vdd\s+ibias\s", re.IGNORECASE)
IMAGE = "$ROOT/build/rtl/trim_search.vvp"


def stage():
    """benches/stage.inc, the baseband stage on the outputs."""
    return measure.read_text(BENCHES / "stage.inc").rstrip("\n")


def macro(reference=None, with_stage=True, text=None):
    """benches/macro.inc (or text in its place) without its netlist include, which the deck makes itself.

    The baseband stage's include is written out, or left off without with_stage,
    and reference, if given, replaces the reference source's value.
    """
    path = BENCHES / "macro.inc"
    if text is None:
        text = measure.read_text(path)
    lines = []
    counts = {"netlist": 0, "stage": 0, "reference": 0}
    for line in text.splitlines():
        if NETLIST_INCLUDE.match(line):
            counts["netlist"] += 1
            continue
        if STAGE_INCLUDE.match(line):
            counts["stage"] += 1
            if with_stage:
                lines.append(stage())
            continue
        if REFERENCE.match(line):
            counts["reference"] += 1
            if reference is not None:
                line = f"iref 0 ibias {reference}"
        lines.append(line)
    odd = [name for name, count in counts.items() if count != 1]
    if odd:
        raise MeasureError(f"{path}: expected one line each of the netlist include, the stage include "
                           f"and the reference, found {', '.join(f'{counts[name]} {name}' for name in odd)}")
    return "\n".join(lines)


def logic(image, text=None):
    """benches/search_logic.inc (or text in its place) with the logic's image at the given path.

    ngspice lowercases the image path, so the image is best linked into the run
    folder under a lowercase name and given as a relative path.
    """
    path = BENCHES / "search_logic.inc"
    if text is None:
        text = measure.read_text(path)
    if text.count(IMAGE) != 1:
        raise MeasureError(f"{path}: expected the image path {IMAGE} once")
    return text.replace(IMAGE, image)
