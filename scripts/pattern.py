#!/usr/bin/env python3
"""Run the halves of the pattern testbench side by side and count the errors of both."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"^(Error|.*Timestep too small|.*simulation\(s\) aborted|.*failed!)", re.I | re.M)


def top_levels():
    """The macro's own levels, without the block files that the sign-off netlist already holds."""
    text = (ROOT / "spice" / "cuatracksram.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(part, header, netlist):
    """A half of the pattern on the sign-off models and cells."""
    body = (ROOT / "bench" / f"{part}.spice").read_text().splitlines()
    kept = [line for line in body[1:]
            if not line.lower().startswith(".include") and not re.match(r"(?i)\.param\s+vdd\s*=", line)]
    return "\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"', top_levels(), *kept]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", nargs="+", help="bench names, such as pattern_a pattern_b")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"pattern: {missing} is not set; run this through signoff", file=sys.stderr)
        return 1

    # Start every half at once, one thread each
    runs = {}
    for part in args.parts:
        place = folder / part
        place.mkdir(exist_ok=True)
        (place / "run.sp").write_text(deck(part, header, netlist))
        print(f"starting {part} in {place}")
        runs[part] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=open(place / "run.log", "w"),
                                      stderr=subprocess.STDOUT)

    # Count the errors of each half once it has ended
    total, failed = 0, False
    for part, process in runs.items():
        status = process.wait()
        log = (folder / part / "run.log").read_text(errors="replace")
        problem = FAILURE.search(log)
        if status or problem:
            print(f"pattern: {part} failed ({problem[0].strip() if problem else f'exit {status}'})", file=sys.stderr)
            failed = True
            continue
        try:
            waves = measure.read_waves(folder / part / f"{part}.txt")
            errors, lines = measure.q_errors(waves, measure.read_accesses(ROOT / "bench" / f"{part}.csv"))
        except measure.MeasureError as error:
            print(f"pattern: {part}: {error}", file=sys.stderr)
            failed = True
            continue
        print("\n".join(lines))
        print(f"{part}: {errors} errors")
        total += errors
    if failed:
        return 1
    print(f"errors = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
