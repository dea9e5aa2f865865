#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
# each design the flow runs, with its configuration: the branch's search, and the pair's two searches
# with their shared synchroniser
DESIGNS = {
    "trim_search": "config.mk",
    "taiquad_iq_search": "config_iq.mk",
}

# the platform's SLOW_LIB_FILES and FAST_LIB_FILES
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise FlowError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"{what}: '{text}' is not finite")
    return value


def count(text, what):
    if not text.isdigit():
        raise FlowError(f"{what}: '{text}' is not a count")
    return int(text)


def only(pattern, text, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"{what}: expected one line, found {len(found)}")
    return number(found[0], what)


# timing report
def timing(text):
    return {
        "setup": only(r"^worst slack max (\S+)\s*$", text, "worst setup slack"),
        "hold": only(r"^worst slack min (\S+)\s*$", text, "worst hold slack"),
        "area": only(r"^Design area (\S+) um\^2", text, "design area"),
    }


# routing reports
def drc_violations(report, log):
    listed = 0
    for line in report.splitlines():
        if line.startswith("violation type:"):
            listed += 1
        elif line.strip() and not line[0].isspace():
            raise FlowError(f"unexpected line in the DRC report: '{line}'")
    totals = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", log)
    if not totals:
        raise FlowError("no violation count in the detailed route log")
    if count(totals[-1], "detailed route violations") != listed:
        raise FlowError(f"the DRC report lists {listed} violations, the route log {totals[-1]}")
    return listed


def antenna_violations(log):
    counts = re.findall(r"\[INFO ANT-0002\] Found (\S+) net violations", log)
    if not counts:
        raise FlowError("no antenna check in the detailed route log")
    return count(counts[-1], "antenna violations")


def figures(corners, drc, antennas):
    values = {}
    for corner, result in corners.items():
        values[f"setup_slack_{corner}_ns"] = result["setup"]
        values[f"hold_slack_{corner}_ns"] = result["hold"]
    values["area_um2"] = max(result["area"] for result in corners.values())
    values["drc_violations"] = drc
    values["antenna_violations"] = antennas
    values["setup_slack_ns"] = min(result["setup"] for result in corners.values())
    values["hold_slack_ns"] = min(result["hold"] for result in corners.values())
    values["violations"] = drc + antennas
    return values


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run(command, log, env, cwd):
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT, env=env, cwd=cwd)
    if result.returncode != 0:
        tail = "".join(read(log).splitlines(keepends=True)[-30:])
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}\n{tail}")
    return read(log)


def main():
    parser = argparse.ArgumentParser(description="place, route and time one search design")
    parser.add_argument("--design", choices=sorted(DESIGNS), default="trim_search")
    design = parser.parse_args().design
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    tools = {tool: shutil.which(tool) for tool in ("make", "openroad", "yosys", "klayout")}
    for tool, path in tools.items():
        if not path:
            raise FlowError(f"{tool} not found")
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")

    # stale results would let make skip stages
    for folder in ("home", "logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Yosys writes a history file under HOME and the flow's GUI snapshots need a runtime folder,
    # so both are pointed into the work folder.
    home = work / "home"
    (home / "runtime").mkdir(mode=0o700, parents=True)
    env = dict(os.environ, FLOW_HOME=str(flow_home), NUM_CORES="1", OMP_NUM_THREADS="1",
               OPENROAD_EXE=tools["openroad"], YOSYS_EXE=tools["yosys"],
               HOME=str(home), XDG_RUNTIME_DIR=str(home / "runtime"))
    run(["make", f"--file={flow_home / 'Makefile'}", f"DESIGN_CONFIG={FLOW / DESIGNS[design]}",
         f"WORK_HOME={work}", "FLOW_VARIANT=base", "NUM_CORES=1", "finish"], work / "flow.log", env, work)

    results = work / "results" / PLATFORM / design / "base"
    reports = work / "reports" / PLATFORM / design / "base"
    logs = work / "logs" / PLATFORM / design / "base"
    corners = {}
    for corner, liberty in LIBERTY.items():
        corner_env = dict(env, RESULTS_DIR=str(results), TRIM_SDC=str(FLOW / "constraint.sdc"),
                          LIBERTY_FILES=str(flow_home / "platforms" / PLATFORM / "lib" / liberty))
        text = run([tools["openroad"], "-no_init", "-threads", "1", "-exit", str(FLOW / "report.tcl")],
                   work / f"timing_{corner}.log", corner_env, work)
        corners[corner] = timing(text)

    route_log = read(logs / "5_2_route.log")
    drc = drc_violations(read(reports / "5_route_drc.rpt"), route_log)
    antennas = antenna_violations(route_log)

    for name, value in figures(corners, drc, antennas).items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"flow: {error}")
