#!/usr/bin/env python3
"""Energy of each block of sram16x16 in the read and the write period of the energy bench."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys

import numpy

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from measure import MeasureError, next_clock, read_accesses, read_waves  # noqa: E402

TOP = "sram16x16"
SPLIT_OHMS = 1e-3
CORNER_LIBRARIES = [
    ("cornerMOSlv.lib", "mos_tt"), ("cornerMOShv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"),
    ("cornerCAP.lib", "cap_typ"), ("cornerHBT.lib", "hbt_typ"), ("cornerDIO.lib", "dio_tt"),
]


def joined_lines(path):
    """Lines of a SPICE file with every continuation joined to its line."""
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def defines_top(path):
    return path.is_file() and f".subckt {TOP} " in path.read_text().lower()


def flatten(path, seen=()):
    """The deck with relative paths made absolute and the file that defines the top level inlined."""
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    lines = []
    for line in joined_lines(path):
        words = line.split()
        if words and words[0].lower() in (".include", ".inc", ".lib") and len(words) > 1:
            target = (path.parent / words[1].strip("'\"")).resolve()
            if words[0].lower() != ".lib" and defines_top(target):
                lines += flatten(target, seen + (path,))
                continue
            line = " ".join([words[0], str(target)] + words[2:])
        lines.append(line)
    return lines


def split_supplies(lines):
    """Give every block instance of the top level its own zero-volt source from VDD."""
    start = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {TOP} ")), None)
    if start is None:
        raise MeasureError(f"the deck does not define {TOP}")
    stop = next((i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends")), None)
    if stop is None:
        raise MeasureError(f"{TOP} has no .ends")
    groups, body = [], []
    for line in lines[start + 1:stop]:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "vdd" not in (w.lower() for w in words[1:]):
            body.append(line)
            continue
        group = re.sub(r"\d+$", "", words[0][1:]).lower()
        if group not in groups:
            groups.append(group)
        body.append(" ".join([words[0]] + [f"vdd_{group}" if w.lower() == "vdd" else w for w in words[1:]]))
    if not groups:
        raise MeasureError(f"no instance of {TOP} takes VDD")
    # Use 1 mohm rather than a zero-volt source, because the branch of a source in
    # a logic block's supply slowed the power-up of the run about fifty-fold.
    sources = [f"Rsplit_{group} VDD vdd_{group} {SPLIT_OHMS}" for group in groups]
    return lines[:start + 1] + ["* Supply of each block"] + sources + body + lines[stop:], groups


def add_probes(lines, groups):
    """Save and write each block's supply current beside the bench's own waves."""
    nodes = " ".join(f"v(xdut.vdd_{group})" for group in groups)
    currents = [f"let isplit_{group} = (v(vdd) - v(xdut.vdd_{group})) / {SPLIT_OHMS}" for group in groups]
    out, waves = [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "save":
            line += " " + nodes
        elif words and words[0].lower() == "wrdata" and len(words) > 1:
            waves = words[1]
            out += currents
            line += " " + " ".join(f"isplit_{group}" for group in groups)
        out.append(line)
    if waves is None:
        raise MeasureError("the deck has no wrdata line")
    if not any(re.fullmatch(r"vvdd\s.*", line.lower()) for line in lines):
        raise MeasureError("the deck has no supply source Vvdd")
    if not any(line.lower().startswith(".lib") for line in lines):
        models = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
        out[1:1] = [f".lib {models / name} {section}" for name, section in CORNER_LIBRARIES] + [".temp 27"]
    return out, waves


def find_spiceinit(deck):
    """The start-up file of the run that made the deck, else the kit's."""
    for candidate in (deck.parent / ".spiceinit", deck.parents[3] / "spice/.spiceinit" if len(deck.parents) > 3 else None):
        if candidate and candidate.is_file():
            return candidate
    candidate = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    if not candidate.is_file():
        raise MeasureError("no .spiceinit beside the deck, in its run's spice folder or in the kit")
    return candidate


def period_energy(waves, current, start, stop):
    times = waves["time"]
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("a period lies outside the run")
    grid = numpy.union1d(times[(times > start) & (times < stop)], [start, stop])
    power = numpy.interp(grid, times, waves["vdd"]) * numpy.interp(grid, times, current)
    return float(numpy.trapezoid(power, grid))


def periods(accesses):
    found = {}
    for index, access in enumerate(accesses):
        if access["case"] in ("read", "write"):
            found[access["case"]] = (access["clock"] - 0.1e-9, next_clock(accesses, index) - 0.1e-9)
    if set(found) != {"read", "write"}:
        raise MeasureError("the access table does not mark one read and one write")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="run.sp of the energy bench, or bench/energy.spice")
    parser.add_argument("--accesses", default="bench/energy.csv", help="access table of the energy bench")
    parser.add_argument("--folder", default="build/energy_split", help="run folder")
    args = parser.parse_args(argv)
    deck, folder = pathlib.Path(args.deck).resolve(), pathlib.Path(args.folder)
    try:
        accesses = periods(read_accesses(args.accesses))

        # Rewrite the deck
        print(f"splitting the supply of {TOP} in {deck}")
        lines, groups = split_supplies(flatten(deck))
        lines, waves_name = add_probes(lines, groups)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / waves_name).unlink(missing_ok=True)
        (folder / "run.sp").write_text("\n".join(lines) + "\n")
        spiceinit = find_spiceinit(deck).read_text()
        if "num_threads" not in spiceinit:
            spiceinit += "set num_threads=1\n"
        (folder / ".spiceinit").write_text(spiceinit)
        print(f"{len(groups)} blocks: {', '.join(groups)}")

        # Run the split deck
        if shutil.which("ngspice") is None:
            raise MeasureError("ngspice is not on the path")
        print(f"running ngspice in {folder} (about a minute at tt)", flush=True)
        with open(folder / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
        text = (folder / "run.log").read_text()
        if result.returncode != 0 or re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
            raise MeasureError(f"ngspice failed (exit {result.returncode}), see {folder / 'run.log'}")

        # Integrate each block's power over both periods
        print(f"reading {folder / waves_name}")
        waves = read_waves(folder / waves_name)
        names = [("total", "i(vvdd)", -1)] + [(group, f"isplit_{group}", 1) for group in groups]
        for name, key, _ in names:
            if key not in waves:
                raise MeasureError(f"the waves have no {key}")
        table = {name: {case: sign * period_energy(waves, waves[key], *accesses[case]) * 1e12 for case in accesses}
                 for name, key, sign in names}
        print(f"{'block':<20}{'read pJ':>10}{'write pJ':>10}")
        for name, _, _ in names[1:] + [names[0]]:
            print(f"{name:<20}{table[name]['read']:>10.3f}{table[name]['write']:>10.3f}")
        for case in ("read", "write"):
            rest = table["total"][case] - sum(table[group][case] for group in groups)
            print(f"{case}: {rest:.3f} pJ from VDD outside the blocks")
        return 0
    except (MeasureError, OSError) as error:
        print(f"energy_split: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
