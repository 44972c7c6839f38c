#!/usr/bin/env python3
"""Take the sequencer through the stock OpenROAD flow and print its slack and violations."""

import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
WORK = ROOT / "build" / "flow"
DESIGN = "soalume_sequencer"
STAGE_DIRS = ("logs", "objects", "reports", "results")


class FlowError(Exception):
    pass


def flow_environment():
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            raise FlowError(f"{name} is not set")
    env = dict(os.environ)
    env["NUM_CORES"] = str(min(2, os.cpu_count() or 1))

    # Yosys's abc hangs on a long TMPDIR when TERM is unset or dumb, so a long one
    # is dropped and the system default used.
    if len(env.get("TMPDIR", "")) > 30:
        del env["TMPDIR"]
    return env


def make(env, target, log):
    command = ["make", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}", target]
    with open(log, "w") as stream:
        result = subprocess.run(command, cwd=WORK, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"make {target} failed, see {log}:\n" + "\n".join(tail))


def stage_dir(kind):
    return WORK / kind / "sky130hd" / DESIGN / "base"


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def flow_variables(env, names):
    command = ["make", "-s", "-f", str(Path(env["FLOW_HOME"]) / "Makefile"), f"DESIGN_CONFIG={CONFIG}"]
    result = subprocess.run(command + [f"print-{name}" for name in names],
                            cwd=WORK, env=env, capture_output=True, text=True)
    values = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(": ")
        if name in names and value.strip():
            values[name] = value.strip()
    missing = [name for name in names if name not in values]
    if result.returncode != 0 or missing:
        raise FlowError(f"flow variables not found: {' '.join(missing) or result.stderr.strip()}")
    return values


def corner_slacks(env):
    # Read the flow's own corner settings, so that the Liberty files are the ones it used
    report_env = dict(env)
    report_env.update(flow_variables(env, ["SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE", "RESULTS_DIR"]))

    log = stage_dir("reports") / "corner_slack.rpt"
    with open(log, "w") as stream:
        result = subprocess.run(
            ["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(ROOT / "flow" / "report.tcl")],
            cwd=WORK, env=report_env, stdout=stream, stderr=subprocess.STDOUT)
    text = read_report(log)
    if result.returncode != 0 or re.search(r"^\[?ERROR|^Error", text, re.M):
        raise FlowError(f"slack report failed, see {log}")

    # An unconstrained endpoint would leave its paths out of the slack.
    if re.search(r"unconstrained|no clock|combinational loop", text, re.I):
        raise FlowError(f"constraints incomplete, see {log}")

    slacks = {}
    for corner, check, value in re.findall(r"^slack (slow|fast) (setup|hold) (\S+)$", text, re.M):
        number = float(value)
        if not math.isfinite(number) or abs(number) > 1e6:
            raise FlowError(f"no timed path for {check} at {corner}")
        slacks[(corner, check)] = number
    if len(slacks) != 4:
        raise FlowError(f"expected four slack lines in {log}, found {len(slacks)}")
    return slacks


def route_violations():
    log = read_report(stage_dir("logs") / "5_2_route.log")
    counts = re.findall(r"Number of violations = (\d+)\.", log)
    if not counts or "Complete detail routing" not in log:
        raise FlowError("no final violation count in the detailed router's log")
    routed = int(counts[-1])

    # The router's marker file must agree with its log
    markers = read_report(stage_dir("reports") / "5_route_drc.rpt").count("violation type")
    if markers != routed:
        raise FlowError(f"router log gives {routed} violations, its marker file {markers}")

    # check_antennas runs last in the routing step
    nets = re.findall(r"ANT-0002\] Found (\d+) net violations", log)
    if not nets:
        raise FlowError("no antenna count in the detailed router's log")
    return routed, int(nets[-1])


def drc_markers():
    path = stage_dir("reports") / "6_drc.lyrdb"
    read_report(path)
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise FlowError(f"cannot read {path}: {error}")
    items = tree.getroot().find("items")
    if items is None:
        raise FlowError(f"no item list in {path}")
    return len(items.findall("item"))


def main():
    env = flow_environment()

    # Start from an empty run, so that no stale stage is reused
    for kind in STAGE_DIRS:
        shutil.rmtree(WORK / kind, ignore_errors=True)
    WORK.mkdir(parents=True, exist_ok=True)

    make(env, "finish", WORK / "flow.log")
    make(env, "drc", WORK / "drc.log")

    slacks = corner_slacks(env)
    routed, antenna = route_violations()
    markers = drc_markers()

    for (corner, check), value in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {value:.3f} ns", file=sys.stderr)
    print(f"router {routed}, antenna {antenna}, KLayout DRC {markers}", file=sys.stderr)
    print(f"setup_slack_ns = {min(slacks[(c, 'setup')] for c in ('slow', 'fast')):.3f}")
    print(f"hold_slack_ns = {min(slacks[(c, 'hold')] for c in ('slow', 'fast')):.3f}")
    print(f"violations = {routed + antenna + markers}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
