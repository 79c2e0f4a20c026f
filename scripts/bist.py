#!/usr/bin/env python3
"""March C- engine testbench and reset test in Icarus"""
import argparse
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent

# Macro model that the testbench runs the engine around
MACRO = "model/cuatracksram.sv"

SOURCES = ["bench/bist_tb.sv", "rtl/cuatracksram_bist.sv"]
TESTS = {"march": ("failures",), "reset": ("failures", "reset_unknowns")}


class BenchError(Exception):
    pass


def parse_log(text, test, names):
    """Figures that the testbench printed, as 'name = N', checked for a finished run."""
    if f"finished {test}" not in text.splitlines():
        raise BenchError(f"the {test} test did not finish")
    found = {}
    for name in names:
        values = re.findall(rf"^{name} = (\S+)\s*$", text, re.MULTILINE)
        if len(values) != 1:
            raise BenchError(f"the {test} test printed {len(values)} lines of {name}")
        if not re.fullmatch(r"\d+", values[0]):
            raise BenchError(f"the {test} test printed {name} = {values[0]}")
        found[name] = int(values[0])
    return found


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BenchError(f"{command[0]} stopped with status {result.returncode}:\n{result.stderr[-2000:]}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--macro", default=MACRO, help="macro model (default %(default)s)")
    parser.add_argument("--work", help="run folder (default $SIGNOFF_DIR or build/bist)")
    args = parser.parse_args(argv)
    work = pathlib.Path(args.work or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bist").resolve()
    work.mkdir(parents=True, exist_ok=True)

    try:
        # Compile the engine, testbench and macro model
        print(f"bist: compiling around {args.macro}", flush=True)
        image = work / "bist_tb.vvp"
        image.unlink(missing_ok=True)
        run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-s", "bist_tb", "-o", str(image),
             *SOURCES, args.macro], work / "compile.log")

        # Run each test
        figures = {"failures": 0, "reset_unknowns": 0}
        for test, names in TESTS.items():
            print(f"bist: {test} test", flush=True)
            text = run(["vvp", "-n", str(image), f"+test={test}"], work / f"{test}.log")
            for line in text.splitlines():
                if line.startswith(("  FAIL", "run ")) or "unknown output bits" in line:
                    print(f"  {line.strip()}", flush=True)
            for name, value in parse_log(text, test, names).items():
                figures[name] += value
    except BenchError as error:
        print(f"bist: {error}", file=sys.stderr)
        return 1

    print(f"failures = {figures['failures']}")
    print(f"reset_unknowns = {figures['reset_unknowns']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
