import json
import re
import subprocess
from pathlib import Path

import pytest

from test_trim_search import compile_sources, run_bench, tool

ROOT = Path(__file__).resolve().parent.parent
BRANCH_RTL = ROOT / "rtl" / "trim_search.sv"
PAIR_RTL = ROOT / "rtl" / "taiquad_iq_search.sv"
BENCH = ROOT / "tests" / "cases" / "taiquad_iq_search_tb.sv"

TIMINGS = {
    "default": {},
    "short_settle": {"SETTLE_CLOCKS": 4, "SAMPLE_CLOCKS": 1, "SHARE_CLOCKS": 2, "STROBE_CLOCKS": 2},
    "long_settle": {"SETTLE_CLOCKS": 6, "SAMPLE_CLOCKS": 3},
    "no_recovery": {"RECOVERY_CLOCKS": 0},
    "long_recovery": {"RECOVERY_CLOCKS": 40},
}

# the branch's 225 clocks and the pair's own two-flop synchronizer
SEARCH_CLOCK_LIMIT = 227

SUMMARY = re.compile(r"taiquad_iq_search_tb finished: (\d+) cases, (\d+) failing, (\d+) errors")

BRANCH_OUTPUTS = ["trim_code", "lo_enable", "clamp_p", "clamp_n", "swap",
                  "sample_a", "sample_b", "share", "strobe"]


@pytest.mark.parametrize("timing", TIMINGS)
def test_bench(tmp_path, timing):
    flags = [f"-Ptaiquad_iq_search_tb.{name}={value}" for name, value in TIMINGS[timing].items()]
    image = compile_sources(tmp_path, "taiquad_iq_search_tb.vvp", [BRANCH_RTL, PAIR_RTL, BENCH],
                            ["-Wall", *flags])
    clocks = run_bench(tmp_path, image, SUMMARY)
    if timing == "default":
        assert clocks <= SEARCH_CLOCK_LIMIT


def parameters(path):
    return dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", path.read_text()))


# the pair passes its own values down, so its defaults and the bench's must be the branch's
def test_defaults_follow_branch():
    assert parameters(PAIR_RTL) == parameters(BRANCH_RTL)
    assert parameters(BENCH) == parameters(BRANCH_RTL)


def test_image_builds(tmp_path):
    image = compile_sources(tmp_path, "taiquad_iq_search.vvp", [BRANCH_RTL, PAIR_RTL],
                            ["-Wall", "-s", "taiquad_iq_search"])
    text = image.read_text()
    assert ":vpi_time_precision - 12;" in text
    assert '.scope module, "taiquad_iq_search"' in text
    assert '.scope module, "search_i"' in text
    assert '.scope module, "search_q"' in text


def synthesise(tmp_path, read_options=""):
    netlist = tmp_path / "taiquad_iq_search.json"
    script = (f"read_slang {read_options} {BRANCH_RTL} {PAIR_RTL}; "
              f"synth -top taiquad_iq_search; write_json {netlist}")
    run = subprocess.run([tool("yosys"), "-p", script], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"^ERROR", output, re.MULTILINE), output
    assert netlist.exists(), output
    return json.loads(netlist.read_text())["modules"]


def flop_outputs(module):
    bits = set()
    for cell in module["cells"].values():
        if "DFF" in cell["type"]:
            bits.update(cell["connections"]["Q"])
    return bits


# read_slang flattens, so each branch must keep its own registered outputs and search code
def test_synthesis_keeps_both_branches(tmp_path):
    top = synthesise(tmp_path)["taiquad_iq_search"]
    flops = flop_outputs(top)

    branch_bits = {}
    for branch in ("i", "q"):
        bits = []
        for name in BRANCH_OUTPUTS:
            port = top["ports"][f"{name}_{branch}"]
            assert port["direction"] == "output"
            assert all(bit in flops for bit in port["bits"]), f"{name}_{branch} is not registered"
            bits.extend(port["bits"])
        code = top["netnames"][f"search_{branch}.search_code"]["bits"]
        assert all(bit in flops for bit in code), f"search_{branch} lost its search code"
        branch_bits[branch] = set(bits) | set(code)
    assert not branch_bits["i"] & branch_bits["q"]

    drivers = [cell for cell in top["cells"].values()
               if top["ports"]["cal_done"]["bits"][0] in cell["connections"].get("Y", [])]
    assert drivers, "cal_done is not driven by logic"


def test_synthesis_hierarchy(tmp_path):
    modules = synthesise(tmp_path, "--keep-hierarchy")
    cells = modules["taiquad_iq_search"]["cells"]
    for name in ("search_i", "search_q"):
        assert name in cells, sorted(cells)
        branch = modules[cells[name]["type"]]
        assert cells[name]["type"].startswith("trim_search")
        assert sum("DFF" in cell["type"] for cell in branch["cells"].values()) > 0
