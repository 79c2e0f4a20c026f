#!/usr/bin/env python3
"""Stock ORFS flow of the March C- engine"""
import argparse
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def parse_slacks(text):
    """Worst setup and hold slack over the corners, in ns, from report.tcl's output."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"slack (\w+) (\w+) = (\S+)", line.strip())
        if not match:
            continue
        corner, check, value = match.groups()
        if not re.fullmatch(NUMBER, value):
            raise FlowError(f"slack {corner} {check} is not a number: {value}")
        if (corner, check) in found:
            raise FlowError(f"slack {corner} {check} printed twice")
        found[corner, check] = float(value)
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in found]
    if missing:
        raise FlowError("no slack for " + ", ".join(missing))
    return {check: min(found[corner, check] for corner in CORNERS) for check in CHECKS}, found


def parse_figure(text, name):
    """One 'name = number' line of report.tcl's output."""
    values = re.findall(rf"^{name} = ({NUMBER})\s*$", text, re.MULTILINE)
    if len(values) != 1:
        raise FlowError(f"expected one {name} line, found {len(values)}")
    return float(values[0])


def route_violations(metrics_path):
    """Detailed routing's violation count from its metrics file."""
    try:
        metrics = json.loads(pathlib.Path(metrics_path).read_text())
    except (OSError, ValueError) as error:
        raise FlowError(f"cannot read {metrics_path}: {error}") from error
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise FlowError(f"no violation count in {metrics_path}")
    return value


def orfs(work, *targets, capture=False, log=None):
    command = ["make", "-C", os.environ.get("FLOW_HOME", "/opt/orfs/flow"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"FLOW_ROOT={ROOT}", "NUM_CORES=2", *targets]
    if capture:
        return subprocess.run(command, check=True, capture_output=True, text=True).stdout
    with open(log, "w") as stream:
        status = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status:
        tail = pathlib.Path(log).read_text(errors="replace").splitlines()[-20:]
        raise FlowError(f"make {' '.join(targets)} stopped with status {status}:\n" + "\n".join(tail))


def variables(work, *names):
    text = orfs(work, *[f"print-{name}" for name in names], capture=True)
    found = dict(re.findall(r"^(\w+): (.*?)\s*$", text, re.MULTILINE))
    return {name: found[name] for name in names}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", help="flow work folder (default $SIGNOFF_DIR/flow or build/flow)")
    args = parser.parse_args(argv)
    if args.work:
        work = pathlib.Path(args.work).resolve()
    elif os.environ.get("SIGNOFF_DIR"):
        work = pathlib.Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    else:
        work = ROOT / "build" / "flow"

    try:
        # Run the flow from a clean folder
        shutil.rmtree(work, ignore_errors=True)
        work.mkdir(parents=True)
        begin = time.monotonic()
        for target in ("synth", "floorplan", "place", "cts", "route", "finish"):
            print(f"flow: {target}", flush=True)
            orfs(work, target, log=work / f"{target}.log")
        print(f"flow: finished in {time.monotonic() - begin:.0f} s", flush=True)

        # Time the routed layout at both corners
        found = variables(work, "RESULTS_DIR", "LOG_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES", "SDC_FILE")
        environment = dict(os.environ, RESULTS_DIR=found["RESULTS_DIR"], BIST_SDC=found["SDC_FILE"],
                           SLOW_LIB_FILES=found["SLOW_LIB_FILES"], FAST_LIB_FILES=found["FAST_LIB_FILES"])
        print("flow: timing the routed layout", flush=True)
        report = subprocess.run(["openroad", "-exit", "-no_init", "-threads", "2", str(REPORT)],
                                env=environment, capture_output=True, text=True, cwd=work)
        (work / "report.log").write_text(report.stdout + report.stderr)
        if report.returncode:
            raise FlowError(f"report.tcl stopped with status {report.returncode}")
        worst, slacks = parse_slacks(report.stdout)
        violations = route_violations(pathlib.Path(found["LOG_DIR"]) / "5_2_route.json")
        cells = parse_figure(report.stdout, "cells")
        area = parse_figure(report.stdout, "area_um2")
    except (FlowError, subprocess.CalledProcessError, KeyError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for (corner, check), value in sorted(slacks.items()):
        print(f"{check} slack at {corner}: {value:.4f} ns")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {worst['setup']:.4f}")
    print(f"hold_slack_ns = {worst['hold']:.4f}")
    print(f"cells = {cells:.0f}")
    print(f"area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
