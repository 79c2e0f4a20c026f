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


def flatten(path, seen=(), inline_all=False):
    """The deck with relative paths made absolute and the file that defines the top level inlined.

    With inline_all every .include outside the kit is inlined, so that the blocks' own
    subcircuits can be rewritten too.
    """
    if path in seen:
        raise MeasureError(f"{path} includes itself")
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")).resolve()
    lines = []
    for line in joined_lines(path):
        words = line.split()
        if words and words[0].lower() in (".include", ".inc", ".lib") and len(words) > 1:
            target = (path.parent / words[1].strip("'\"")).resolve()
            inline = defines_top(target) or (inline_all and kit not in target.parents)
            if words[0].lower() != ".lib" and inline:
                lines += flatten(target, seen + (path,), inline_all)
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


def instance_nodes(words):
    """Node names of an instance line: the words between its name and its subcircuit."""
    words = [word for word in words if "=" not in word]
    return words[1:-1], words[-1]


def split_instances(lines, groups):
    """Give every instance inside each block its own branch from the block's supply port.

    Instances of one subcircuit whose names differ only in a trailing number form one line
    (the 16 output bits, the four stages of a driver). Returns the rewritten deck and, for
    each block group, its lines with the instance paths whose supply nodes carry them.
    """
    start = next(i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {TOP} "))
    stop = next(i for i in range(start, len(lines)) if lines[i].lower().startswith(".ends"))
    block_instances = {}
    for line in lines[start + 1:stop]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nodes, subckt = instance_nodes(words)
        group = re.sub(r"\d+$", "", words[0][1:]).lower()
        if group in groups:
            position = nodes.index(f"vdd_{group}")
            block_instances.setdefault(group, []).append((words[0].lower(), subckt.lower(), position))

    # Rewrite each block subcircuit once, whichever groups share it
    rewritten, definitions = {}, {}
    for group in groups:
        for _, subckt, position in block_instances[group]:
            if subckt in rewritten:
                continue
            first = next((i for i, line in enumerate(lines) if line.lower().startswith(f".subckt {subckt} ")), None)
            if first is None:
                raise MeasureError(f"the deck does not define the block {subckt}")
            last = next(i for i in range(first, len(lines)) if lines[i].lower().startswith(".ends"))
            ports = [word for word in lines[first].split()[2:] if "=" not in word]
            port = ports[position]
            # Keep an extracted block whole, whose devices are only numbered
            names = [line.split()[0][1:] for line in lines[first + 1:last] if line[:1] in "xX"]
            if names and all(name.isdigit() for name in names):
                rewritten[subckt] = []
                continue
            body, parts = [], []
            for line in lines[first + 1:last]:
                words = line.split(" $ ")[0].split()
                if words and words[0].lower().startswith("x"):
                    nodes, _ = instance_nodes(words)
                    if port in nodes:
                        part = re.sub(r"\d+$", "", words[0][1:]).lower() or words[0][1:].lower()
                        if part not in parts:
                            parts.append(part)
                        line = " ".join([words[0]] + [f"vdd_{part}" if word == port else word for word in words[1:]])
                body.append(line)
            supplies = [f"Rsplit_{part} {port} vdd_{part} {SPLIT_OHMS}" for part in parts]
            lines = lines[:first + 1] + supplies + body + lines[last:]
            rewritten[subckt] = parts
            definitions[subckt] = port
    found = {group: {part: [(name, f"vdd_{group}") for name, subckt, _ in block_instances[group]
                            if part in rewritten[subckt]]
                     for part in dict.fromkeys(p for _, subckt, _ in block_instances[group] for p in rewritten[subckt])}
             for group in groups}
    return lines, found


def add_probes(lines, groups, parts=None):
    """Save and write each block's supply current beside the bench's own waves.

    parts, from split_instances, adds a current for every line inside each block.
    """
    saved = [f"v(xdut.vdd_{group})" for group in groups]
    currents = [f"let isplit_{group} = (v(vdd) - v(xdut.vdd_{group})) / {SPLIT_OHMS}" for group in groups]
    names = [f"isplit_{group}" for group in groups]
    for group, lines_of_group in (parts or {}).items():
        for part, paths in lines_of_group.items():
            terms = []
            for instance, outer in paths:
                saved.append(f"v(xdut.{instance}.vdd_{part})")
                terms.append(f"(v(xdut.{outer}) - v(xdut.{instance}.vdd_{part}))")
            currents.append(f"let isplit_{group}__{part} = ({' + '.join(terms)}) / {SPLIT_OHMS}")
            names.append(f"isplit_{group}__{part}")
    nodes = " ".join(dict.fromkeys(saved))
    out, waves = [], None
    for line in lines:
        words = line.split()
        if words and words[0].lower() == "save":
            line += " " + nodes
        elif words and words[0].lower() == "wrdata" and len(words) > 1:
            waves = words[1]
            out += currents
            line += " " + " ".join(names)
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


def period_charge(waves, current, start, stop):
    times = waves["time"]
    if not times[0] <= start < stop <= times[-1]:
        raise MeasureError("a period lies outside the run")
    grid = numpy.union1d(times[(times > start) & (times < stop)], [start, stop])
    return float(numpy.trapezoid(numpy.interp(grid, times, current), grid))


def line_table(waves, accesses, parts, blocks):
    """Charge (pC) and energy (pJ) of every line inside each block, and of what no line carries."""
    table = {}
    for group, lines_of_group in parts.items():
        for part in lines_of_group:
            key = f"isplit_{group}__{part}"
            if key not in waves:
                raise MeasureError(f"the waves have no {key}")
            table[f"{group}.{part}"] = {
                case: (period_charge(waves, waves[key], *accesses[case]) * 1e12,
                       period_energy(waves, waves[key], *accesses[case]) * 1e12) for case in accesses}
        for case in accesses:
            energy = blocks[group][case] - sum(table[f"{group}.{part}"][case][1] for part in lines_of_group)
            # Give the rest, the block's own capacitors and devices, its charge at the final supply
            if abs(energy) > 1e-4:
                table.setdefault(f"{group}.rest", {})[case] = (energy / waves["vdd"][-1], energy)
    return table


def largest(table, case, count):
    """The count lines with the most charge in one case, largest first."""
    return sorted(((name, values[case]) for name, values in table.items() if case in values),
                  key=lambda item: item[1][0], reverse=True)[:count]


def report_lines(waves, accesses, parts, blocks, count):
    table = line_table(waves, accesses, parts, blocks)
    print(f"{'line':<32}{'read pC':>9}{'read pJ':>9}{'write pC':>10}{'write pJ':>10}")
    for name, values in table.items():
        read, write = values.get("read", (0, 0)), values.get("write", (0, 0))
        print(f"{name:<32}{read[0]:>9.4f}{read[1]:>9.4f}{write[0]:>10.4f}{write[1]:>10.4f}")
    for case in ("read", "write"):
        print(f"the {count} lines with the most charge in the {case}:")
        for rank, (name, (charge, energy)) in enumerate(largest(table, case, count), 1):
            print(f"{rank:>3} {name:<32}{charge:>9.4f} pC{energy:>9.4f} pJ")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", help="run.sp of the energy bench, or bench/energy.spice")
    parser.add_argument("--accesses", default="bench/energy.csv", help="access table of the energy bench")
    parser.add_argument("--folder", default="build/energy_split", help="run folder")
    parser.add_argument("--instances", action="store_true", help="split every block by its instances too")
    parser.add_argument("--top", type=int, default=15, help="lines listed with the most charge in each case")
    args = parser.parse_args(argv)
    deck, folder = pathlib.Path(args.deck).resolve(), pathlib.Path(args.folder)
    try:
        accesses = periods(read_accesses(args.accesses))

        # Rewrite the deck
        print(f"splitting the supply of {TOP} in {deck}")
        lines, groups = split_supplies(flatten(deck, inline_all=args.instances))
        parts = None
        if args.instances:
            lines, parts = split_instances(lines, groups)
        lines, waves_name = add_probes(lines, groups, parts)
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
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                    env=dict(os.environ, PDK="ihp-sg13g2"))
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
        if parts:
            report_lines(waves, accesses, parts, table, args.top)
        return 0
    except (MeasureError, OSError) as error:
        print(f"energy_split: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
