import re
import shutil
import subprocess
from pathlib import Path

import pytest

from taiquad.logic_bench import analog_pin, ports

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "trim_search.sv"
BENCH = ROOT / "tests" / "cases" / "trim_search_tb.sv"
INCLUDE = ROOT / "benches" / "search_logic.inc"

TIMINGS = {
    "default": {},
    "short_settle": {"SETTLE_CLOCKS": 4, "SAMPLE_CLOCKS": 1, "SHARE_CLOCKS": 2, "STROBE_CLOCKS": 2},
    "long_settle": {"SETTLE_CLOCKS": 6, "SAMPLE_CLOCKS": 3},
    "no_recovery": {"RECOVERY_CLOCKS": 0},
    "one_recovery_clock": {"RECOVERY_CLOCKS": 1},
    "long_recovery": {"RECOVERY_CLOCKS": 40},
}

SEARCH_CLOCK_LIMIT = 225

SUMMARY = re.compile(r"trim_search_tb finished: (\d+) cases, (\d+) failing, (\d+) errors")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def compile_sources(tmp_path, image_name, sources, flags=()):
    image = tmp_path / image_name
    command = [tool("iverilog"), "-g2012", *flags, "-o", str(image), *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert compiled.returncode == 0, compiled.stderr
    assert "error" not in compiled.stderr.lower(), compiled.stderr
    return image


# runs a compiled self-checking bench: every case passes, none fails, and the summary line is there;
# returns the number of search clocks it prints
def run_bench(tmp_path, image, summary_line):
    run = subprocess.run([tool("vvp"), "-n", str(image)], cwd=tmp_path, capture_output=True,
                         text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output

    misses = [line for line in output.splitlines() if line.startswith(("ERROR", "FAIL"))]
    assert not misses, "\n".join(misses)

    summary = summary_line.search(output)
    assert summary, output
    cases, failing, errors = map(int, summary.groups())
    passed = sum(line.startswith("PASS ") for line in output.splitlines())
    assert cases > 0 and passed == cases, output
    assert failing == 0 and errors == 0, output

    clocks = re.search(r"search clocks (\d+)", output)
    assert clocks, output
    return int(clocks.group(1))


@pytest.mark.parametrize("timing", TIMINGS)
def test_bench(tmp_path, timing):
    flags = [f"-Ptrim_search_tb.{name}={value}" for name, value in TIMINGS[timing].items()]
    image = compile_sources(tmp_path, "trim_search_tb.vvp", [RTL, BENCH], ["-Wall", *flags])
    clocks = run_bench(tmp_path, image, SUMMARY)
    if timing == "default":
        assert clocks <= SEARCH_CLOCK_LIMIT


def parameters(path):
    return dict(re.findall(r"parameter\s+int\s+(\w+)\s*=\s*(\d+)", path.read_text()))


# the bench passes its own parameter values, so its defaults must be the logic's
def test_bench_defaults_follow_rtl():
    assert parameters(BENCH) == parameters(RTL)


def include_cards():
    cards = []
    for line in INCLUDE.read_text().splitlines():
        if line.startswith("+") and cards:
            cards[-1] += " " + line[1:]
        elif line.strip() and not line.startswith("*"):
            cards.append(line)
    named = {}
    for card in cards:
        words = card.split()
        named[" ".join(words[:2]) if words[0] == ".model" else words[0]] = card
    return named


def bracket_lists(card):
    return [group.split() for group in re.findall(r"\[([^\]]*)\]", card)]


# d_cosim connects pins by position, so a reordered port or bridge list miswires the macro silently
def test_cosim_pins_follow_ports():
    inputs, outputs = ports(RTL.read_text())
    cards = include_cards()
    assert len(inputs) == 13 and len(outputs) == 15

    logic_in, logic_out = bracket_lists(cards["asearch"])
    assert logic_in == [f"search_{pin}" for pin in inputs]
    assert logic_out == [f"search_{pin}" for pin in outputs]

    sense_analog, sense_digital = bracket_lists(cards["asearch_sense"])
    assert sense_digital == logic_in
    assert sense_analog == inputs

    drive_digital, drive_analog = bracket_lists(cards["asearch_drive"])
    assert drive_digital == logic_out
    assert drive_analog == [analog_pin(pin) for pin in outputs]

    logic_model = cards[".model search_logic"]
    assert 'simulation="ivlng"' in logic_model
    assert 'sim_args=["$ROOT/build/rtl/trim_search.vvp"]' in logic_model


# d_cosim counts time in ticks of the image's precision, which the module's timescale sets
def test_cosim_image_builds(tmp_path):
    image = compile_sources(tmp_path, "trim_search.vvp", [RTL], ["-s", "trim_search"])
    text = image.read_text()
    assert ':vpi_time_precision - 12;' in text
    assert '.scope module, "trim_search"' in text
