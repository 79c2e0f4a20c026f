#!/usr/bin/env python3
"""Figures of the testbenches, from the waveforms that each deck writes."""
import argparse
import csv
import math
import os
import pathlib
import sys

import numpy

BITS = 16


class MeasureError(Exception):
    pass


def read_waves(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path) as stream:
        header = stream.readline().split()
        try:
            data = numpy.loadtxt(stream, ndmin=2)
        except ValueError as error:
            raise MeasureError(f"{path}: unreadable number ({error})") from None
    if not header or header[0].lower() != "time":
        raise MeasureError(f"{path}: the first column is not time")
    if data.shape[0] < 2 or data.shape[1] != len(header):
        raise MeasureError(f"{path}: {data.shape[0]} rows of {data.shape[1]} columns under {len(header)} names")
    if not numpy.all(numpy.isfinite(data)) or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise MeasureError(f"{path}: a value is not finite, or time runs backwards")
    waves = {}
    for index, name in enumerate(header):
        key = name.lower()
        for prefix in ("v(", "i("):
            if key.startswith(prefix) and key.endswith(")"):
                key = key[len(prefix):-1] if prefix == "v(" else key
        waves[key.replace("xdut.", "")] = data[:, index]
    return waves


def read_accesses(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with open(path, newline="") as stream:
        rows = list(csv.DictReader(stream))
    needed = {"cycle", "kind", "word", "clock_ns", "sample_ns", "expected", "condition", "timing", "ksel", "case"}
    if not rows or not needed <= set(rows[0]):
        raise MeasureError(f"{path}: not an access table")
    for row in rows:
        row["clock"] = float(row["clock_ns"]) * 1e-9
        row["sample"] = float(row["sample_ns"]) * 1e-9
    return rows


def wave(waves, name):
    if name not in waves:
        raise MeasureError(f"the waveforms have no {name}")
    return waves[name]


def supply(waves):
    """The settled supply, from the last tenth of the run."""
    volts = wave(waves, "vdd")
    return float(numpy.median(volts[-max(1, len(volts) // 10):]))


def value_at(waves, name, time):
    times = waves["time"]
    if not times[0] <= time <= times[-1]:
        raise MeasureError(f"{time * 1e9:.3f} ns lies outside the run")
    return float(numpy.interp(time, times, wave(waves, name)))


def crossing(waves, name, level, start, stop, rising):
    """First time in [start, stop] at which the named wave crosses level in the given direction, or None."""
    times, values = waves["time"], wave(waves, name)
    inside = numpy.nonzero((times >= start) & (times <= stop))[0]
    if len(inside) < 2:
        return None
    first, last = max(inside[0] - 1, 0), inside[-1]
    above = values[first:last + 1] > level
    for step in numpy.nonzero(above[1:] != above[:-1])[0]:
        index = first + step
        if above[step + 1] == rising and times[index + 1] >= start:
            fraction = (level - values[index]) / (values[index + 1] - values[index])
            return float(times[index] + fraction * (times[index + 1] - times[index]))
    return None


def q_errors(waves, accesses):
    """Bits of Q that are wrong or between the rails at each access's sample time."""
    vdd, errors, lines = supply(waves), 0, []
    for access in accesses:
        if access["expected"] == "-":
            continue
        word, wrong = int(access["expected"], 16), []
        for bit in range(BITS):
            level = value_at(waves, f"q{bit}", access["sample"]) / vdd
            if not (level > 0.7 if (word >> bit) & 1 else level < 0.3):
                wrong.append(bit)
        errors += len(wrong)
        if wrong:
            lines.append(f"cycle {access['cycle']} ({access['kind']} word {access['word']}): Q bits {wrong} differ from {word:04x}")
    return errors, lines


def next_clock(accesses, index):
    return accesses[index + 1]["clock"] if index + 1 < len(accesses) else accesses[index]["sample"]


def split_at(waves, word, time, bits=BITS):
    """Smallest bitline split over the columns at a time, positive where it favours the stored data."""
    return min(((value_at(waves, f"bl{bit}", time) - value_at(waves, f"blb{bit}", time))
                * (1 if (word >> bit) & 1 else -1)) for bit in range(bits))


def read_figures(waves, accesses):
    """Split at the replica's trip and at sense enable, access time and errors of every read."""
    vdd, results, previous = supply(waves), [], None
    for index, access in enumerate(accesses):
        if access["kind"] != "R":
            continue
        word, end = int(access["expected"], 16), next_clock(accesses, index)
        clock = crossing(waves, "clk", vdd / 2, access["clock"] - 0.5e-9, end, True)
        sense = crossing(waves, "sae", vdd / 2, access["clock"], end, True)
        if clock is None or sense is None:
            raise MeasureError(f"cycle {access['cycle']}: no {'clock' if clock is None else 'sense enable'} edge")
        trip = crossing(waves, "rbl", vdd / 2, access["clock"], sense, False)
        if trip is None:
            raise MeasureError(f"cycle {access['cycle']}: the replica bitline does not fall through half supply before sense enable")
        access_time = None
        toggled = [bit for bit in range(BITS) if previous is not None and ((word ^ previous) >> bit) & 1]
        if toggled:
            times = [crossing(waves, f"q{bit}", vdd / 2, clock, end, bool((word >> bit) & 1)) for bit in toggled]
            access_time = math.inf if None in times else max(times) - clock
        result = {"access": access, "split": split_at(waves, word, sense) * 1e3, "access_time": access_time,
                  "split_trip": split_at(waves, word, trip) * 1e3, "trip_to_sense": sense - trip}

        # Take the replica's level at the wordline's rise, where the bench saved the wordline
        wordline = f"wl{access['word']}"
        if wordline in waves:
            rise = crossing(waves, wordline, vdd / 2, access["clock"], trip, True)
            if rise is None:
                raise MeasureError(f"cycle {access['cycle']}: the wordline does not rise before the replica's trip")
            result["rbl_droop"] = (vdd - value_at(waves, "rbl", rise)) * 1e3
            result["replica_time"] = trip - rise
        results.append(result)
        previous = word
    if not results:
        raise MeasureError("the access table has no read")
    return results


def baseline(results, word, key="split"):
    for result in results:
        access = result["access"]
        if access["word"] == word and not access["condition"] and access["ksel"] == "0":
            return result[key]
    raise MeasureError(f"no read of word {word} without a step at k = 4")


def print_figure(name, value):
    print(f"{name} = {value:.6g}" if math.isfinite(value) else f"{name} = nan")


def report_read(waves, accesses):
    results = read_figures(waves, accesses)
    for result in results:
        access = result["access"]
        text = (f"cycle {access['cycle']} word {access['word']} {access['case'] or 'read'}: split {result['split']:.1f} mV,"
                f" {result['split_trip']:.1f} mV at the trip, {result['trip_to_sense'] * 1e12:.0f} ps from the trip to SAE")
        if result["access_time"] is not None:
            text += f", access {result['access_time'] * 1e9:.3f} ns"
        print(text)
    errors, lines = q_errors(waves, accesses)
    print("\n".join(lines))
    four = [result for result in results if result["access"]["ksel"] == "0"]
    stepped = [result for result in four if result["access"]["condition"]]
    print_figure("errors", errors)
    print_figure("split_mv", min(result["split"] for result in four))
    print_figure("split_trip_mv", min(result["split_trip"] for result in four if not result["access"]["condition"]))
    print_figure("trip_to_sae_ps", max(result["trip_to_sense"] for result in four) * 1e12)
    times = [result["access_time"] for result in four if result["access_time"] is not None]
    if times:
        print_figure("access_ns", max(times) * 1e9)
    for result in results:
        if result["access"]["case"]:
            case = result["access"]["case"].replace("+", "plus").replace("-", "minus")
            print_figure(f"split_{case}_mv", result["split"])
            print_figure(f"split_trip_{case}_mv", result["split_trip"])
    droops = [result["rbl_droop"] for result in results if "rbl_droop" in result]
    if droops and len(droops) != len(results):
        raise MeasureError("the waves hold the wordline of some reads only")
    if droops:
        print_figure("rbl_droop_mv", max(droops))
    if stepped:
        ratio = min(result["split"] / baseline(results, result["access"]["word"]) for result in stepped)
        print_figure("tracking_pct", 100 * ratio)
        ratio = min(result["split_trip"] / baseline(results, result["access"]["word"], "split_trip") for result in stepped)
        print_figure("trip_tracking_pct", 100 * ratio)


def report_ksel(waves, accesses):
    results = read_figures(waves, accesses)
    errors, lines = q_errors(waves, accesses)
    print("\n".join(lines))
    print_figure("errors", errors)
    splits, trips = {}, {}
    for result in results:
        name = result["access"]["case"].split("_")[0]
        splits[name] = min(splits.get(name, math.inf), result["split"])
        trips[name] = min(trips.get(name, math.inf), result["split_trip"])
        print(f"{result['access']['case']}: split {result['split']:.1f} mV, {result['split_trip']:.1f} mV at the trip")
    if set(splits) != {"k2", "k4", "k8", "k8b"}:
        raise MeasureError(f"the reads cover {sorted(splits)}, not k2, k4, k8 and k8b")
    for name, value in splits.items():
        print_figure(f"split_{name}_mv", value)
        print_figure(f"split_trip_{name}_mv", trips[name])
    print_figure("split_fall_mv", min(splits["k2"] - splits["k4"], splits["k4"] - splits["k8"], splits["k4"] - splits["k8b"]))
    print_figure("k8_difference_mv", abs(splits["k8"] - splits["k8b"]))

    # Compare the replica's time from the wordline over the reads at k = 2 (after a write, a read and idle)
    times = [result.get("replica_time") for result in results if result["access"]["ksel"] == "1"]
    if len(times) < 3 or None in times:
        raise MeasureError("the waves need the wordline of three or more reads at k = 2")
    print(f"replica times from the wordline at k of 2: {', '.join(f'{time * 1e12:.1f}' for time in times)} ps")
    print_figure("trip_history_k2_ps", (max(times) - min(times)) * 1e12)


def report_array(waves, accesses):
    """Split at the replica's trip of each read of the array bench, and its ratio under the steps."""
    vdd, results = supply(waves), []
    for index, access in enumerate(accesses):
        if access["kind"] != "R":
            continue
        word, end = int(access["expected"], 16), next_clock(accesses, index)
        trip = crossing(waves, "rbl", vdd / 2, access["clock"], end, False)
        if trip is None:
            raise MeasureError(f"cycle {access['cycle']}: the replica bitline does not fall through half supply")
        rise = crossing(waves, f"wl{access['word']}", vdd / 2, access["clock"], trip, True)
        if rise is None:
            raise MeasureError(f"cycle {access['cycle']}: the replica trips before wordline {access['word']} rises")
        results.append({"access": access, "split_trip": split_at(waves, word, trip) * 1e3, "replica": trip - rise})
        print(f"cycle {access['cycle']} word {access['word']} {access['case'] or 'read'}: "
              f"{results[-1]['split_trip']:.1f} mV at the trip, {(trip - rise) * 1e12:.0f} ps from the wordline")
    stepped = [result for result in results if result["access"]["condition"]]
    if not stepped or len(stepped) == len(results):
        raise MeasureError("the access table needs a read with no step and one under a step")
    print_figure("split_trip_mv", min(result["split_trip"] for result in stepped))
    print_figure("split_trip_nostep_mv", min(result["split_trip"] for result in results if not result["access"]["condition"]))
    ratio = min(result["split_trip"] / baseline(results, result["access"]["word"], "split_trip") for result in stepped)
    print_figure("trip_tracking_pct", 100 * ratio)
    print_figure("replica_ps", max(result["replica"] for result in results) * 1e12)


def ground_rise(waves, name, clock, start, stop):
    """Highest rise of a ground node between two times above its value at the access start."""
    times, values = waves["time"], wave(waves, name)
    inside = (times >= start) & (times <= stop)
    peak = max(float(numpy.max(values[inside])) if inside.any() else -math.inf,
               value_at(waves, name, start), value_at(waves, name, stop))
    return peak - value_at(waves, name, clock)


def report_row(waves, accesses, bits, grounds):
    """Figures of the critical-row bench: wordline to data, splits at SAE and at the trip, and their ratios."""
    vdd, results = supply(waves), []
    full = sorted(int(name[3:]) for name in waves if name.startswith("out") and name[3:].isdigit())
    if not full:
        raise MeasureError("the waveforms have no sense-amplifier output")
    for index, access in enumerate(accesses):
        if access["kind"] != "R":
            continue
        word, end = int(access["expected"], 16), next_clock(accesses, index)
        select = crossing(waves, "selectb", vdd / 2, access["clock"], end, False)
        sense = crossing(waves, "sae", vdd / 2, access["clock"], end, True)
        if select is None or sense is None:
            raise MeasureError(f"cycle {access['cycle']}: no {'wordline select' if select is None else 'sense enable'} edge")
        trip = crossing(waves, "rbl", vdd / 2, select, sense, False)
        if trip is None:
            raise MeasureError(f"cycle {access['cycle']}: the replica bitline does not fall through half supply before sense enable")
        data, wrong = [], []
        for column in full:
            one = bool((word >> column) & 1)
            falling = f"outb{column}" if one else f"out{column}"
            data.append(crossing(waves, falling, vdd / 2, sense, end, False))
            high, low = (f"out{column}", f"outb{column}") if one else (f"outb{column}", f"out{column}")
            if not (value_at(waves, high, access["sample"]) > 0.7 * vdd and value_at(waves, low, access["sample"]) < 0.3 * vdd):
                wrong.append(column)
        result = {"access": access, "split": split_at(waves, word, sense, bits) * 1e3,
                  "split_trip": split_at(waves, word, trip, bits) * 1e3, "trip_to_sense": sense - trip,
                  "data": math.inf if None in data else max(data) - select, "wrong": wrong,
                  "rise": {label: ground_rise(waves, name, access["clock"], select, sense) for label, name in grounds}}
        results.append(result)
        text = (f"cycle {access['cycle']} {access['case'] or 'read'}: split {result['split']:.1f} mV,"
                f" {result['split_trip']:.1f} mV at the trip, {result['trip_to_sense'] * 1e12:.0f} ps from the trip to SAE,"
                f" data {result['data'] * 1e9:.3f} ns after the wordline select")
        if wrong:
            text += f", columns {wrong} wrong"
        print(text)
    quiet = [result for result in results if not result["access"]["condition"]]
    rows = [result for result in results if result["access"]["condition"].endswith("row")]
    if not quiet or not rows:
        raise MeasureError("the access table needs reads with no step and reads under a row-ground step")

    def baseline(result, key):
        for other in quiet:
            if other["access"]["expected"] == result["access"]["expected"]:
                return other[key]
        raise MeasureError(f"no read of {result['access']['expected']} without a step")
    print_figure("errors", sum(len(result["wrong"]) for result in results))
    print_figure("split_mv", min(result["split"] for result in results))
    print_figure("split_trip_mv", min(result["split_trip"] for result in quiet))
    print_figure("trip_to_sae_ps", max(result["trip_to_sense"] for result in results) * 1e12)
    print_figure("wordline_to_data_ns", max(result["data"] for result in results) * 1e9)
    print_figure("tracking_pct", 100 * min(result["split"] / baseline(result, "split") for result in rows))
    print_figure("trip_tracking_pct", 100 * min(result["split_trip"] / baseline(result, "split_trip") for result in rows))
    for label, _ in grounds:
        print_figure(f"ground_{label}_mv", max(result["rise"][label] for result in quiet) * 1e3)
    for result in results:
        if result["access"]["condition"]:
            case = result["access"]["case"].replace("+", "plus").replace("-", "minus")
            print_figure(f"split_{case}_mv", result["split"])
            print_figure(f"split_trip_{case}_mv", result["split_trip"])


def cycle_energy(waves, accesses, case):
    """Energy drawn from VDD over the clock period of the access with this case."""
    start, stop = period(waves, accesses, case)
    times = waves["time"]
    grid = numpy.union1d(times[(times > start) & (times < stop)], [start, stop])
    power = -numpy.interp(grid, times, wave(waves, "vdd")) * numpy.interp(grid, times, wave(waves, "i(vvdd)"))
    return float(numpy.trapezoid(power, grid))


def period(waves, accesses, case):
    """Start and end of the clock period of the access with this case, 0.1 ns before each edge."""
    for index, access in enumerate(accesses):
        if access["case"] == case:
            start, stop = access["clock"] - 0.1e-9, next_clock(accesses, index) - 0.1e-9
            break
    else:
        raise MeasureError(f"no access is marked {case}")
    if not waves["time"][0] <= start < stop <= waves["time"][-1]:
        raise MeasureError(f"the {case} period lies outside the run")
    return start, stop


def lowest_bitline(waves, accesses, case):
    """Lowest voltage of any bitline within the period of the access with this case."""
    start, stop = period(waves, accesses, case)
    inside = (waves["time"] >= start) & (waves["time"] <= stop)
    return min(float(numpy.min(wave(waves, f"{side}{bit}")[inside])) for side in ("bl", "blb") for bit in range(BITS))


def report_energy(waves, accesses):
    write, read = cycle_energy(waves, accesses, "write"), cycle_energy(waves, accesses, "read")
    errors, lines = q_errors(waves, accesses)
    print("\n".join(lines))
    print_figure("errors", errors)
    print_figure("write_pj", write * 1e12)
    print_figure("read_pj", read * 1e12)
    print_figure("energy_pj", (write + read) / 2 * 1e12)
    print_figure("bitline_low_mv", lowest_bitline(waves, accesses, "read") * 1e3)


def report_standby(waves, window):
    times = waves["time"]
    start = times[-1] - window
    if start <= times[0]:
        raise MeasureError("the run is shorter than the averaging window")
    grid = numpy.union1d(times[times > start], [start])
    current = -numpy.interp(grid, times, wave(waves, "i(vvdd)"))
    print_figure("idd_ua", float(numpy.trapezoid(current, grid)) / window * 1e6)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("kind", choices=["pattern", "read", "ksel", "energy", "standby", "array", "row"])
    parser.add_argument("waves", help="wrdata file, relative to $SIGNOFF_DIR when that is set")
    parser.add_argument("accesses", nargs="?", help="access table written with the deck")
    parser.add_argument("--window-ns", type=float, default=10.0, help="standby averaging window")
    parser.add_argument("--bits", type=int, default=BITS, help="columns of the row bench")
    parser.add_argument("--ground", action="append", default=[], metavar="LABEL=WAVE",
                        help="row-ground node whose rise the row bench prints")
    args = parser.parse_args(argv)
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"reading {folder / args.waves}")
        waves = read_waves(folder / args.waves)
        if args.kind == "standby":
            report_standby(waves, args.window_ns * 1e-9)
            return 0
        if not args.accesses:
            raise MeasureError(f"{args.kind} needs the access table")
        accesses = read_accesses(args.accesses)
        if args.kind == "pattern":
            errors, lines = q_errors(waves, accesses)
            print("\n".join(lines))
            checked = sum(access["expected"] != "-" for access in accesses)
            print(f"checked {checked} accesses of {BITS} bits")
            print_figure("errors", errors)
        elif args.kind == "read":
            report_read(waves, accesses)
        elif args.kind == "ksel":
            report_ksel(waves, accesses)
        elif args.kind == "array":
            report_array(waves, accesses)
        elif args.kind == "row":
            grounds = [item.partition("=")[::2] for item in args.ground]
            if any(not label or not name for label, name in grounds):
                raise MeasureError(f"a ground is not LABEL=WAVE: {args.ground}")
            report_row(waves, accesses, args.bits, grounds)
        else:
            report_energy(waves, accesses)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
