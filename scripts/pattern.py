#!/usr/bin/env python3
"""Run the parts of the pattern testbench side by side and count the errors of all of them."""
import argparse
import os
import pathlib
import re
import subprocess
import sys

import make_benches
import measure

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"^(Error|.*Timestep too small|.*simulation\(s\) aborted|.*failed!)", re.I | re.M)
SUPPLY = re.compile(r"^\s*\.param\s+vdd\s*=\s*([0-9.]+(?:e-?[0-9]+)?)\s*$", re.I | re.M)


def supply(header):
    """The supply voltage that the sign-off header sets."""
    try:
        found = SUPPLY.findall(pathlib.Path(header).read_text())
    except OSError as error:
        raise ValueError(f"cannot read the header: {error}") from None
    if len(found) != 1:
        raise ValueError(f"the header sets vdd {len(found)} times, not once")
    return float(found[0])


def top_levels():
    """The macro's own levels, without the block files that the sign-off netlist already holds."""
    text = (ROOT / "spice" / "cuatracksram.spice").read_text()
    return "\n".join(line for line in text.splitlines() if not line.lower().startswith(".include"))


def deck(part, header, netlist):
    """A part of the pattern on the sign-off models and cells."""
    body = (ROOT / "bench" / f"{part}.spice").read_text().splitlines()
    kept = [line for line in body[1:]
            if not line.lower().startswith(".include") and not re.match(r"(?i)\.param\s+vdd\s*=", line)]
    return "\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"', top_levels(), *kept]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("parts", nargs="+", help="bench names, such as pattern_a pattern_b")
    parser.add_argument("--low", nargs="+", default=[], help="bench names run instead below --below volts")
    parser.add_argument("--below", type=float, default=1.08, help="lowest supply of the first bench names")
    args = parser.parse_args(argv)
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"pattern: {missing} is not set; run this through signoff", file=sys.stderr)
        return 1

    # Choose the halves for this supply
    try:
        volts = supply(header)
    except ValueError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    parts = args.low if args.low and volts < args.below - 1e-6 else args.parts
    print(f"supply {volts:g} V: running {' '.join(parts)}")

    # Check that the parts hold the whole pattern, in order, so that none is left out
    try:
        tables = {part: measure.read_accesses(ROOT / "bench" / f"{part}.csv") for part in parts}
    except measure.MeasureError as error:
        print(f"pattern: {error}", file=sys.stderr)
        return 1
    held = [(row["kind"], int(row["word"]), row["condition"]) for part in parts for row in tables[part]]
    whole = [(access.kind, access.word, make_benches.CONDITIONS[access.condition]) for access in make_benches.pattern()]
    if held != whole:
        print(f"pattern: {' '.join(parts)} hold {len(held)} accesses that are not the {len(whole)} of the pattern",
              file=sys.stderr)
        return 1

    # Start every part at once, one thread each
    runs = {}
    for part in parts:
        place = folder / part
        place.mkdir(exist_ok=True)
        (place / "run.sp").write_text(deck(part, header, netlist))
        print(f"starting {part} in {place}")
        runs[part] = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=place, stdout=open(place / "run.log", "w"),
                                      stderr=subprocess.STDOUT)

    # Count the errors of each part once it has ended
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
            errors, lines = measure.q_errors(waves, tables[part])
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
