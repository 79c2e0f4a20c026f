#!/usr/bin/env python3
"""Set-up and hold of the macro's input latches, found by trials on the whole macro."""
import argparse
import collections
import concurrent.futures
import csv
import json
import math
import os
import pathlib
import re
import subprocess
import sys
import threading
import time

import make_benches
import pattern
from make_benches import BITS, EDGE, WORDS, Access, Deck

ROOT = pathlib.Path(__file__).resolve().parent.parent
PERIOD = 6e-9
RELTOL = "5e-4"
MODES = ("setup", "hold")

# Two words whose address bits all differ, and two data words whose bits all differ
WORD, OTHER = 0b0101, 0b1010
DATA, INVERSE = 0x5555, 0xAAAA

Operation = collections.namedtuple("Operation", "enable write word data")

# Trial sequence, one operation a clock cycle
# Every read moves every bit of Q and every write every bit of its word, so a lost read, a read
# of another word, and a lost write or one to another word or bit all show at Q, in a later read
# or in the words at the end. Reads drive D too, so every D bit moves at every edge. An idle cycle
# whose EN is taken early or late reads word 10 or 5, and Q moves out of turn.
SEQUENCE = (
    Operation(True, True, OTHER, INVERSE),   # write 10, which holds 5555
    Operation(True, True, WORD, DATA),       # write 5, which holds aaaa
    Operation(True, False, OTHER, INVERSE),  # read 10, Q from 5555 to aaaa
    Operation(True, False, WORD, DATA),      # read 5, Q back to 5555
    Operation(True, True, WORD, INVERSE),    # write 5 back to aaaa
    Operation(False, False, OTHER, DATA),    # idle
    Operation(True, False, WORD, INVERSE),   # read 5, Q to aaaa
)

# The other words hold a pattern that differs from both data words in half the bits
BACKGROUND = tuple(0x3333 if word % 2 else 0xCCCC for word in range(WORDS))
INITIAL = tuple(INVERSE if word == WORD else DATA if word == OTHER else BACKGROUND[word] for word in range(WORDS))
INITIAL_OUTPUT = DATA

# Search grid in ns: each mode's lowest offset, then the step and the number of steps
LOW = {"setup": -0.32, "hold": -0.32}
RESOLUTION, STEPS = 0.01, 128

# Levels of a bit, as a share of the supply, and the widest swing that a result may have
ONE, ZERO, GARBLED = 0.7, 0.3, 0.25

# Slowest trial before it is taken as hung
TRIAL_MINUTES = 40


class TrialError(Exception):
    pass


class SearchError(Exception):
    pass


def inputs(operation):
    """Level of each input pin during an operation."""
    levels = {"EN": operation.enable, "WE": operation.write}
    levels.update({f"A{bit}": bool((operation.word >> bit) & 1) for bit in range(4)})
    levels.update({f"D{bit}": bool((operation.data >> bit) & 1) for bit in range(BITS)})
    return levels


def expected(operations=SEQUENCE, memory=INITIAL, output=INITIAL_OUTPUT):
    """Q after each operation and the words at the end."""
    memory, outputs = list(memory), []
    for operation in operations:
        if operation.enable and operation.write:
            memory[operation.word] = operation.data
        elif operation.enable:
            output = memory[operation.word]
        outputs.append(output)
    return outputs, memory


def replace(operation, pin, level):
    """The operation with one input pin at another level."""
    if pin == "EN":
        return operation._replace(enable=level)
    if pin == "WE":
        return operation._replace(write=level)
    field = "word" if pin[0] == "A" else "data"
    bit = 1 << int(pin[1:])
    value = getattr(operation, field)
    return operation._replace(**{field: value | bit if level else value & ~bit})


def coverage(operations=SEQUENCE, memory=INITIAL, output=INITIAL_OUTPUT):
    """Pin edges (pin, rise or fall, mode) whose late or early capture alone changes what the trial sees.

    A failed hold gives an operation the next one's level of a pin, and a failed set-up gives
    an operation the previous one's.
    """
    reference, seen = expected(operations, memory, output), set()
    for index in range(len(operations) - 1):
        before, after = inputs(operations[index]), inputs(operations[index + 1])
        for pin in before:
            if before[pin] == after[pin]:
                continue
            edge = "rise" if after[pin] else "fall"
            held = list(operations)
            held[index] = replace(operations[index], pin, after[pin])
            if expected(held, memory, output) != reference:
                seen.add((pin, edge, "hold"))
            early = list(operations)
            early[index + 1] = replace(operations[index + 1], pin, before[pin])
            if expected(early, memory, output) != reference:
                seen.add((pin, edge, "setup"))
    return seen


def result_names(operations=SEQUENCE):
    names = [f"q{index}_{bit}" for index in range(len(operations)) for bit in range(BITS)]
    return names + [f"cell{word}_{bit}" for word in range(WORDS) for bit in range(BITS)]


class TrialDeck(Deck):
    """The trial sequence with every input moving at one offset from the clock.

    For hold, the inputs of an operation arrive the offset after the rising edge of the one
    before it. For set-up, they arrive the offset before its own rising edge.
    """

    def __init__(self, mode, offset, period=PERIOD, operations=SEQUENCE):
        if mode not in MODES:
            raise ValueError(f"no mode {mode}")
        accesses = [Access(("W" if op.write else "R") if op.enable else "N", op.word, op.data) for op in operations]
        super().__init__(f"cuatracksram {mode} trial, inputs {offset * 1e9:+.3f} ns", accesses, period,
                         steps=False, reltol=RELTOL)
        self.mode, self.offset, self.operations = mode, offset, operations

    def change_time(self, index):
        """Time at which the inputs go from operation index to the next."""
        if self.mode == "hold":
            return self.clock_time(index) + self.offset
        return self.clock_time(index + 1) - self.offset

    def source(self, pin):
        levels = [inputs(operation)[pin] for operation in self.operations]
        points = [(0, "{vdd}" if levels[0] else 0)]
        for index in range(len(levels) - 1):
            if levels[index + 1] != levels[index]:
                middle = self.change_time(index)
                points += [(middle - EDGE / 2, "{vdd}" if levels[index] else 0),
                           (middle + EDGE / 2, "{vdd}" if levels[index + 1] else 0)]
        return self.pwl(points)

    def sample_time(self, index):
        return self.clock_time(index) + 0.9 * self.period

    def end(self):
        """The run stops just after the last operation's sample, where the words are read too."""
        return self.sample_time(len(self.operations) - 1) + 0.1e-9

    def control(self):
        end = self.end()
        names = result_names(self.operations)
        lines = [make_benches.tran(end)]
        for index in range(len(self.operations)):
            lines += [f"meas tran q{index}_{bit} find v(q{bit}) at={self.sample_time(index) * 1e9:.4f}n"
                      for bit in range(BITS)]
        lines += [f"meas tran cell{word}_{bit} find v(xdut.xarray.{make_benches.cell_node(word, bit, 'q')})"
                  f" at={(end - 10e-12) * 1e9:.4f}n" for word in range(WORDS) for bit in range(BITS)]
        lines += [f'echo "{name} = $&{name}" {">" if not number else ">>"} results.txt'
                  for number, name in enumerate(names)]
        return lines

    def saved(self):
        cells = [f"v(xdut.xarray.{make_benches.cell_node(word, bit, 'q')})" for word in range(WORDS) for bit in range(BITS)]
        return [f"v(q{bit})" for bit in range(BITS)] + cells

    def text(self, header, netlist, memory=INITIAL, output=INITIAL_OUTPUT):
        """The deck on the sign-off models and cells, its input sources replaced by the trial's."""
        body = super().text(self.saved(), self.control(), list(memory), output).splitlines()
        pins = list(inputs(self.operations[0]))
        for pin in pins:
            source = re.compile(rf"^V{pin.lower()} {pin}IN 0 ")
            found = [number for number, line in enumerate(body) if source.match(line)]
            if len(found) != 1:
                raise ValueError(f"the generated deck has {len(found)} sources of {pin}, not one")
            body[found[0]] = f"V{pin.lower()} {pin}IN 0 {self.source(pin)}"
        kept = [line for line in body[1:]
                if not line.lower().startswith(".include") and not re.match(r"(?i)\.param\s+vdd\s*=", line)]
        return "\n".join([body[0], f'.include "{header}"', f'.include "{netlist}"', pattern.top_levels(), *kept]) + "\n"


def read_results(path, names):
    """Values that a trial printed as name = value, every name exactly once."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrialError(f"{path}: no such file")
    values = {}
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise TrialError(f"{path}: unreadable line '{line.strip()}'")
        name, text = match[1].lower(), match[2]
        if name in values:
            raise TrialError(f"{path}: {name} is given twice")
        try:
            values[name] = float(text)
        except ValueError:
            raise TrialError(f"{path}: {name} is '{text}', not a number") from None
    missing = [name for name in names if name not in values]
    if missing:
        raise TrialError(f"{path}: {len(missing)} results missing, the first {missing[0]}")
    return values


def wrong_bits(values, supply, operations=SEQUENCE, memory=INITIAL, output=INITIAL_OUTPUT):
    """Bits of Q after each operation and of the words at the end that are wrong or between the rails."""
    outputs, words = expected(operations, memory, output)
    checks = [(f"Q after operation {index}", f"q{index}", word) for index, word in enumerate(outputs)]
    checks += [(f"word {word}", f"cell{word}", value) for word, value in enumerate(words)]
    total, lines = 0, []
    for label, prefix, word in checks:
        wrong = []
        for bit in range(BITS):
            name = f"{prefix}_{bit}"
            level = values[name] / supply
            if not math.isfinite(level) or not -GARBLED <= level <= 1 + GARBLED:
                raise TrialError(f"{name} is {values[name]:g} V, outside the supply")
            if not (level > ONE if (word >> bit) & 1 else level < ZERO):
                wrong.append(bit)
        total += len(wrong)
        if wrong:
            lines.append(f"{label}: bits {wrong} differ from {word:04x}")
    return total, lines


def run_trial(folder, header, netlist, supply, mode, offset):
    """Wrong bits of one trial, run in its own folder."""
    place = pathlib.Path(folder) / mode / f"{mode}_{round(offset * 1e12):+05d}ps"
    place.mkdir(parents=True, exist_ok=True)
    deck = TrialDeck(mode, offset)
    (place / "run.sp").write_text(deck.text(header, netlist))
    (place / "results.txt").unlink(missing_ok=True)
    with open(place / "run.log", "w") as log:
        try:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=place, stdout=log, stderr=subprocess.STDOUT,
                                    timeout=TRIAL_MINUTES * 60).returncode
        except subprocess.TimeoutExpired:
            raise TrialError(f"{place.name} ran over {TRIAL_MINUTES} minutes") from None
    problem = pattern.FAILURE.search((place / "run.log").read_text(errors="replace"))
    if status or problem:
        raise TrialError(f"{place.name} failed ({problem[0].strip() if problem else f'exit {status}'})")
    total, lines = wrong_bits(read_results(place / "results.txt", result_names()), supply)
    (place / "errors.txt").write_text("".join(line + "\n" for line in lines) + f"wrong bits = {total}\n")
    return total, lines


def grid(low, resolution, index):
    """Offset of a grid point in seconds, rounded to the femtosecond."""
    return round((low + index * resolution) * 1e-9, 15)


def boundary(trial, low, resolution, steps, points=1, evaluate=map, report=print):
    """Smallest grid offset from which the trial passes at every later grid offset.

    The grid runs from low to low + steps * resolution (ns). The trial gives the wrong bits
    at an offset in seconds. Each round tries points offsets at once, spread evenly between
    the latest failure and the first pass above it. The ends are tried only once the search
    has closed in on them, and the low end must fail and the high end pass.
    """
    if steps < 1 or points < 1 or not resolution > 0:
        raise SearchError(f"no grid of {steps} steps of {resolution} ns with {points} points a round")
    results = {}

    def run(indices):
        offsets = [grid(low, resolution, index) for index in indices]
        for index, offset, wrong in zip(indices, offsets, evaluate(trial, offsets)):
            if isinstance(wrong, bool) or not isinstance(wrong, int) or wrong < 0:
                raise SearchError(f"the trial at {offset * 1e9:+.3f} ns gave {wrong!r}, not a count of wrong bits")
            results[index] = wrong
            report(f"{offset * 1e9:+.3f} ns: {'pass' if wrong == 0 else f'{wrong} wrong bits'}")

    def bounds():
        failing = max([index for index, wrong in results.items() if wrong] + [0])
        passing = min([index for index, wrong in results.items() if not wrong and index > failing] + [steps])
        return failing, passing

    failing, passing = bounds()
    while passing - failing > 1:
        inside = sorted({failing + round((passing - failing) * share / (points + 1)) for share in range(1, points + 1)}
                        - {failing, passing})
        run(inside)
        failing, passing = bounds()
    run([index for index in (failing, passing) if index not in results])
    if failing == 0 and results[0] == 0:
        raise SearchError(f"the trial passes at the low end, {low:+.3f} ns, so the range does not bracket the boundary")
    if passing == steps and results[steps]:
        raise SearchError(f"the trial fails at the high end, {low + steps * resolution:+.3f} ns,"
                          " so the range does not bracket the boundary")
    if any(not wrong for index, wrong in results.items() if index < failing):
        report(f"note: a trial below {grid(low, resolution, failing) * 1e9:+.3f} ns passed, and the latest failure is kept")
    return grid(low, resolution, passing), {grid(low, resolution, index): wrong for index, wrong in sorted(results.items())}


def characterise(trial, workers=2, low=None, resolution=RESOLUTION, steps=STEPS, report=print):
    """Set-up and hold in seconds, searched side by side. trial(mode, offset) gives the wrong bits."""
    low = dict(LOW, **(low or {}))
    lanes = max(1, workers // len(MODES))
    stopped = threading.Event()
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=len(MODES)) as searches:
        def search(mode):
            def evaluate(function, offsets):
                if stopped.is_set():
                    raise SearchError(f"{mode} search stopped, as the other search failed")
                return list(pool.map(function, offsets))
            try:
                return boundary(lambda offset: trial(mode, offset), low[mode], resolution, steps, lanes, evaluate,
                                lambda text: report(f"{mode} {text}"))
            except Exception:
                stopped.set()
                raise

        # Stop both searches at the first failure, and give that failure
        found = {mode: searches.submit(search, mode) for mode in MODES}
        concurrent.futures.wait(found.values(), return_when=concurrent.futures.FIRST_EXCEPTION)
        failed = [future for future in found.values() if future.done() and future.exception()]
        if failed:
            raise failed[0].exception()
        return {mode: future.result() for mode, future in found.items()}


def run_search(arguments):
    try:
        folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"timing: {missing} is not set; run this through signoff", file=sys.stderr)
        return 1
    corner = os.environ.get("SIGNOFF_CORNER", "")
    trials, started = [], time.monotonic()

    def trial(mode, offset):
        begun = time.monotonic()
        wrong, lines = run_trial(folder, header, netlist, supply, mode, offset)
        seconds = time.monotonic() - begun
        trials.append({"mode": mode, "offset_ns": round(offset * 1e9, 6), "wrong_bits": wrong,
                       "seconds": round(seconds, 1)})
        for line in lines:
            print(f"{mode} {offset * 1e9:+.3f} ns: {line}", flush=True)
        print(f"{mode} {offset * 1e9:+.3f} ns took {seconds:.0f} s", flush=True)
        return wrong

    try:
        supply = pattern.supply(header)
        print(f"corner {corner or 'unnamed'}, supply {supply:g} V, {arguments.workers} workers,"
              f" {arguments.steps} steps of {arguments.resolution * 1e3:g} ps", flush=True)
        found = characterise(trial, arguments.workers, {"setup": arguments.setup_low, "hold": arguments.hold_low},
                             arguments.resolution, arguments.steps, lambda text: print(text, flush=True))
    except (TrialError, SearchError, ValueError, OSError) as problem:
        print(f"timing: {problem}", file=sys.stderr)
        return 1

    # Record the trials and the figures
    with open(folder / "trials.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["mode", "offset_ns", "wrong_bits", "seconds"])
        writer.writeheader()
        writer.writerows(trials)
    summary = {"corner": corner, "supply_v": supply, "setup_ns": round(found["setup"][0] * 1e9, 6),
               "hold_ns": round(found["hold"][0] * 1e9, 6), "resolution_ns": arguments.resolution,
               "trials": len(trials), "core_minutes": round(sum(row["seconds"] for row in trials) / 60, 1),
               "wall_minutes": round((time.monotonic() - started) / 60, 1)}
    (folder / "timing.json").write_text(json.dumps(summary, indent=1) + "\n")
    for name in ("setup_ns", "hold_ns", "resolution_ns", "trials", "core_minutes"):
        print(f"{name} = {summary[name]:g}")
    return 0


def read_corner(path):
    """One corner's figures, as its search recorded them."""
    path = pathlib.Path(path)
    try:
        summary = json.loads(path.read_text())
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    for name in ("setup_ns", "hold_ns", "resolution_ns"):
        value = summary.get(name) if isinstance(summary, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: no number {name}")
    return summary


def table(folder, corners):
    """Rows of each corner in order, then the worst of them."""
    rows = []
    for corner in corners:
        summary = read_corner(pathlib.Path(folder) / "spec" / "timing" / corner / "timing.json")
        rows.append({"corner": corner, "setup_ns": summary["setup_ns"], "hold_ns": summary["hold_ns"],
                     "resolution_ns": summary["resolution_ns"]})
    rows.append({"corner": "worst", "setup_ns": max(row["setup_ns"] for row in rows),
                 "hold_ns": max(row["hold_ns"] for row in rows),
                 "resolution_ns": max(row["resolution_ns"] for row in rows)})
    return rows


def write_table(arguments):
    try:
        rows = table(arguments.folder, [corner for corner in arguments.corners.split(",") if corner])
    except ValueError as error:
        print(f"timing: {error}", file=sys.stderr)
        return 1
    out = pathlib.Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"{'corner':<8} {'set-up (ns)':>12} {'hold (ns)':>10} {'resolution (ns)':>16}")
    for row in rows:
        print(f"{row['corner']:<8} {row['setup_ns']:>12.3f} {row['hold_ns']:>10.3f} {row['resolution_ns']:>16.3f}")
    print(f"wrote {out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    search = commands.add_parser("search", help="search set-up and hold at the sign-off corner (a command bench)")
    search.add_argument("--workers", type=int, default=2, help="trials at once, one ngspice thread each")
    search.add_argument("--setup-low", type=float, default=LOW["setup"], help="lowest set-up offset, ns")
    search.add_argument("--hold-low", type=float, default=LOW["hold"], help="lowest hold offset, ns")
    search.add_argument("--resolution", type=float, default=RESOLUTION, help="grid step, ns")
    search.add_argument("--steps", type=int, default=STEPS, help="grid steps above the lowest offset")
    collect = commands.add_parser("table", help="gather the corners' figures into one table")
    collect.add_argument("folder", help="the --out folder of signoff sim")
    collect.add_argument("--corners", default="slow,fast")
    collect.add_argument("--out", default="build/timing/timing.csv")
    arguments = parser.parse_args(argv)
    return run_search(arguments) if arguments.command == "search" else write_table(arguments)


if __name__ == "__main__":
    sys.exit(main())
