#!/usr/bin/env python3
"""Write the known-answer waveforms and access tables of the measurement tests."""
import csv
import pathlib

HERE = pathlib.Path(__file__).resolve().parent
BITS, VDD, NS = 16, 1.2, 1e-9


class Waves:
    """Piecewise-linear waves, written at the union of their corners."""

    def __init__(self):
        self.corners = {}

    def add(self, name, points):
        self.corners[name] = sorted(points)

    def write(self, path):
        times = sorted({time for points in self.corners.values() for time, _ in points})
        names = list(self.corners)

        def value(points, time):
            for (t0, v0), (t1, v1) in zip(points, points[1:]):
                if t0 <= time <= t1:
                    return v0 if t1 == t0 else v0 + (v1 - v0) * (time - t0) / (t1 - t0)
            return points[0][1] if time < points[0][0] else points[-1][1]

        with open(path, "w") as stream:
            stream.write(" ".join(["time"] + names) + "\n")
            for time in times:
                stream.write(" ".join([f"{time:.6e}"] + [f"{value(self.corners[n], time):.6e}" for n in names]) + "\n")


def table(path, rows):
    with open(path, "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=["cycle", "kind", "word", "clock_ns", "sample_ns", "expected",
                                                    "condition", "timing", "ksel", "case"])
        writer.writeheader()
        for index, row in enumerate(rows):
            writer.writerow({"cycle": index, "timing": "wl" if row.get("condition") else "", "ksel": 0,
                             "case": "", "condition": "", **row})


def clock_wave(clocks, stop):
    points = [(0, 0)]
    for clock in clocks:
        points += [(clock - 0.025 * NS, 0), (clock + 0.025 * NS, VDD), (clock + 5 * NS, VDD), (clock + 5.05 * NS, 0)]
    return points + [(stop, 0)]


def read_case(name, reads, stop=51 * NS):
    """reads: (word, data, condition, case, split of each bit in mV, Q crossing of each bit in ns[, ksel[, trip[, droop]]]).

    Sense enable rises 1 ns after the bitlines start to fall, so the split at sense enable is the given one.
    The replica bitline falls through half supply the fraction trip of that nanosecond after the bitlines
    start, so the split at the trip is trip times the given one, and it rises again after the precharge.
    With a droop (mV), the replica steps down by it 0.5 ns after the clock and the read's wordline crosses
    half supply 0.8 ns after the clock, so the replica's level at the wordline's rise is VDD less the droop
    and the time from the wordline to the trip is 0.2 ns plus trip ns.
    """
    waves, clocks = Waves(), [1 * NS + 10 * NS * index for index in range(len(reads) + 1)]
    waves.add("v(vdd)", [(0, VDD), (stop, VDD)])
    waves.add("v(clk)", clock_wave(clocks, stop))
    sense, replica = [(0, 0)], [(0, VDD)]
    bitlines = {f"v(xdut.{side}{bit})": [(0, VDD)] for side in ("bl", "blb") for bit in range(BITS)}
    queue = {bit: [(0, 0)] for bit in range(BITS)}
    rows = [{"kind": "W", "word": 0, "clock_ns": 1.0, "sample_ns": 10.0, "expected": "-"}]
    level = {bit: 0.0 for bit in range(BITS)}
    wordlines = {}
    for index, (word, data, condition, case, splits, crossings, *rest) in enumerate(reads):
        clock, ksel, trip = clocks[index + 1], rest[0] if rest else 0, rest[1] if len(rest) > 1 else 0.5
        droop = rest[2] if len(rest) > 2 else 0.0
        sense += [(clock + 1.975 * NS, 0), (clock + 2.025 * NS, VDD), (clock + 4 * NS, VDD), (clock + 4.05 * NS, 0)]
        replica += [(clock + 0.45 * NS, VDD), (clock + 0.55 * NS, VDD - droop * 1e-3), (clock + 1 * NS, VDD - droop * 1e-3),
                    (clock + (1 + trip) * NS, VDD / 2), (clock + (1 + 2 * trip) * NS, 0), (clock + 4 * NS, 0),
                    (clock + 4.5 * NS, VDD)]
        if len(rest) > 2:
            wordlines.setdefault(word, [(0, 0)]).extend(
                [(clock + 0.75 * NS, 0), (clock + 0.85 * NS, VDD), (clock + 3.5 * NS, VDD), (clock + 3.6 * NS, 0)])
        for bit in range(BITS):
            falling = "blb" if (data >> bit) & 1 else "bl"
            slope = splits[bit] * 1e-3 / NS
            for side in ("bl", "blb"):
                points = bitlines[f"v(xdut.{side}{bit})"]
                points.append((clock + 1 * NS, VDD))
                if side == falling:
                    # keep falling after sense enable, so a later edge would read a wider split
                    points.append((clock + 3 * NS, VDD - 2 * slope * NS))
                points.append((clock + 3 * NS + (0.001 if side != falling else 0.05) * NS, VDD))
            target = VDD if (data >> bit) & 1 else 0.0
            if target != level[bit] and crossings[bit] is not None:
                middle = clock + crossings[bit] * NS
                queue[bit] += [(middle - 0.05 * NS, level[bit]), (middle + 0.05 * NS, target)]
                level[bit] = target
        rows.append({"kind": "R", "word": word, "clock_ns": clock / NS, "sample_ns": clock / NS + 9,
                     "expected": f"{data:04x}", "condition": condition, "case": case, "ksel": ksel})
    waves.add("v(xdut.sae)", sense + [(stop, 0)])
    waves.add("v(xdut.rbl)", replica + [(stop, VDD)])
    for word, points in wordlines.items():
        waves.add(f"v(xdut.wl{word})", points + [(stop, 0)])
    for node, points in bitlines.items():
        waves.add(node, points + [(stop, VDD)])
    for bit in range(BITS):
        waves.add(f"v(q{bit})", queue[bit] + [(stop, level[bit])])
    waves.write(HERE / f"{name}.txt")
    table(HERE / f"{name}.csv", rows)


def array_case(name, reads, replica_wave=True):
    """reads: (data, condition, case, split of each bit in mV at the trip, wordline to trip in ps[, tripped]).

    Wordline 5 crosses half supply 0.25 ns after each access start and the falling bitline of each column
    falls linearly from then on, so the split is the given one when the replica bitline falls through half
    supply, and twice that one replica time later. Once the wordline falls the replica recovers faster than
    the bitlines, so its rising crossing meets another split.
    """
    waves, rows = Waves(), []
    clocks = [1 * NS + 3 * NS * index for index in range(len(reads))]
    stop = clocks[-1] + 3 * NS
    wordline, replica = [(0, 0)], [(0, VDD)]
    bitlines = {f"v({side}{bit})": [(0, VDD)] for side in ("bl", "blb") for bit in range(BITS)}
    for clock, (data, condition, case, splits, picoseconds, *rest) in zip(clocks, reads):
        rise, fall = clock + 0.25 * NS, clock + 1.25 * NS
        trip = rise + picoseconds * 1e-12
        wordline += [(rise - 0.05 * NS, 0), (rise + 0.05 * NS, VDD), (fall - 0.05 * NS, VDD), (fall + 0.05 * NS, 0)]
        if rest and not rest[0]:
            replica += [(rise, VDD), (fall, VDD * 0.6), (fall + 0.2 * NS, VDD)]
        else:
            replica += [(rise, VDD), (2 * trip - rise, 0), (fall, 0), (fall + 0.2 * NS, VDD)]
        for bit in range(BITS):
            falling = "blb" if (data >> bit) & 1 else "bl"
            for side in ("bl", "blb"):
                points = bitlines[f"v({side}{bit})"]
                points.append((rise, VDD))
                if side == falling:
                    drop = splits[bit] * 1e-3
                    points += [(2 * trip - rise, VDD - 2 * drop), (fall, VDD - 2 * drop)]
                points.append((fall + 0.3 * NS, VDD))
        rows.append({"kind": "R", "word": 5, "clock_ns": clock / NS, "sample_ns": clock / NS + 1.2,
                     "expected": f"{data:04x}", "condition": condition, "case": case})
    waves.add("v(vdd)", [(0, VDD), (stop, VDD)])
    if replica_wave:
        waves.add("v(rbl)", replica + [(stop, VDD)])
    waves.add("v(wl5)", wordline + [(stop, 0)])
    for node, points in bitlines.items():
        waves.add(node, points + [(stop, VDD)])
    waves.write(HERE / f"{name}.txt")
    table(HERE / f"{name}.csv", rows)


def row_case(name, reads, full=(0, 3), columns=4, replica_late=False):
    """reads: (data, condition, case, split of each column in mV at the trip, trip to SAE in ns, data in ns, far ground in mV).

    The wordline select falls through half supply 0.2 ns after each access start. The falling bitline of
    each column falls linearly from 0.3 ns, and the replica bitline crosses half supply at 0.8 ns, so the
    split at SAE is the split at the trip times (0.5 + trip to SAE) / 0.5. The losing output of each full
    column crosses half supply at the data time after the access start, and the far ground peaks at
    0.6 ns.
    """
    waves, rows = Waves(), []
    clocks = [1 * NS + 3 * NS * index for index in range(len(reads))]
    stop = clocks[-1] + 3 * NS
    select, replica, sense, ground = [(0, VDD)], [(0, VDD)], [(0, 0)], [(0, 0)]
    bitlines = {f"v({side}{bit})": [(0, VDD)] for side in ("bl", "blb") for bit in range(columns)}
    outputs = {f"v({side}{bit})": [(0, VDD)] for side in ("out", "outb") for bit in full}
    for clock, (data, condition, case, splits, trip_to_sae, data_ns, far) in zip(clocks, reads):
        start, trip = clock + 0.3 * NS, clock + (1.8 if replica_late else 0.8) * NS
        enable = clock + (0.8 + trip_to_sae) * NS
        select += [(clock + 0.15 * NS, VDD), (clock + 0.25 * NS, 0), (clock + 2.2 * NS, 0), (clock + 2.3 * NS, VDD)]
        replica += [(start, VDD), (2 * trip - start, 0), (clock + 2.4 * NS, 0), (clock + 2.6 * NS, VDD)]
        sense += [(enable - 0.025 * NS, 0), (enable + 0.025 * NS, VDD), (clock + 2.4 * NS, VDD), (clock + 2.45 * NS, 0)]
        ground += [(clock + 0.3 * NS, 0), (clock + 0.6 * NS, far * 1e-3), (clock + 1.2 * NS, 0)]
        for bit in range(columns):
            falling = "blb" if (data >> bit) & 1 else "bl"
            slope = splits[bit] * 1e-3 / (0.5 * NS)
            for side in ("bl", "blb"):
                points = bitlines[f"v({side}{bit})"]
                points.append((start, VDD))
                if side == falling:
                    points.append((clock + 2.2 * NS, VDD - slope * 1.9 * NS))
                points.append((clock + 2.5 * NS, VDD))
        for bit in full:
            # a column split the wrong way resolves the wrong way
            losing = "outb" if bool((data >> bit) & 1) == (splits[bit] > 0) else "out"
            for side in ("out", "outb"):
                points = outputs[f"v({side}{bit})"]
                points.append((clock + data_ns * NS - 0.05 * NS, VDD))
                if side == losing:
                    points += [(clock + data_ns * NS + 0.05 * NS, 0), (clock + 2.45 * NS, 0)]
                points.append((clock + 2.55 * NS, VDD))
        rows.append({"kind": "R", "word": 5, "clock_ns": clock / NS, "sample_ns": clock / NS + 2.2,
                     "expected": f"{data:016x}", "condition": condition, "case": case})
    waves.add("v(vdd)", [(0, VDD), (stop, VDD)])
    waves.add("v(selectb)", select + [(stop, VDD)])
    waves.add("v(rbl)", replica + [(stop, VDD)])
    waves.add("v(sae)", sense + [(stop, 0)])
    waves.add("v(far)", ground + [(stop, 0)])
    for node, points in list(bitlines.items()) + list(outputs.items()):
        waves.add(node, points + [(stop, VDD)])
    waves.write(HERE / f"{name}.txt")
    table(HERE / f"{name}.csv", rows)


def splits(smallest_bit, smallest, rest=150.0):
    return [smallest if bit == smallest_bit else rest for bit in range(BITS)]


def crossings(slowest_bit, slowest, rest=3.0):
    return [slowest if bit == slowest_bit else rest for bit in range(BITS)]


def main():
    # Smallest split 80 mV (stepped, bit 9), tracking 80 %, access 4.2 ns, then the same in the other order.
    # At the trip: 62 mV with no step, 56 mV (90.3 %) and 66 mV (106.5 %) stepped, 450 ps at most to SAE.
    # The replica sits 40 mV below VDD at the wordline's rise in the -row read, 25 mV in the +row read.
    slow = (0, 0xFF00, "+row", "+row_wl", splits(9, 80.0), crossings(12, 4.2), 0, 0.7, 25.0)
    fast = (0, 0x00FF, "-row", "-row_wl", splits(3, 120.0), crossings(6, 3.1), 0, 0.55, 40.0)
    first = (0, 0x00FF, "", "nostep", splits(5, 100.0), crossings(2, 3.5), 0, 0.62, 10.0)
    read_case("read_slow_last", [first, fast, slow, (0, 0x00FF, "", "", splits(0, 130.0), crossings(1, 2.9), 0, 0.7, 5.0)])
    read_case("read_slow_first", [first, slow, fast, (0, 0xFF00, "", "", splits(0, 130.0), crossings(1, 2.9), 0, 0.7, 5.0)])

    # The wordline of the second read's word is missing
    read_case("read_one_wordline", [first, (3, 0xFF00, "", "", splits(0, 130.0), crossings(1, 2.9), 0, 0.7)])

    # A wrong read: bit 4 of the second read never toggles, and its split has the wrong sign
    wrong = crossings(12, 3.2)
    wrong[4] = None
    read_case("read_wrong", [first, (0, 0xFF00, "", "", splits(4, -60.0), wrong, 0, 0.5, 0.0)])

    # A replica that crosses half supply only after sense enable
    read_case("read_late_trip", [first, (0, 0xFF00, "", "", splits(4, 100.0), crossings(12, 3.2), 0, 1.2, 0.0)])

    # KSEL: the smaller split of each pair, in both orders, at sense enable and at the trip
    # (at the trip 75, 140, 27 and 27.6 mV)
    data = (0x5555, 0xAAAA)
    pairs = (("k4", 0, 150.0, 140.0, 0.5, 0.6), ("k2", 1, 190.0, 200.0, 0.8, 0.7), ("k8", 2, 90.0, 95.0, 0.3, 0.3),
             ("k8b", 3, 93.0, 92.0, 0.3, 0.3))
    # At k = 2 two more reads, after a read and after idle, put the replica's time from the wordline at
    # 0.95, 1.0, 0.9 and 0.92 ns, a spread of 100 ps whose ends are neither the first nor the last read.
    reads = [(9, data[inverse], "", f"{name}_{('checkerboard', 'inverse')[inverse]}",
              splits(7, (first, second)[inverse], rest=250.0), crossings(0, 3.0), ksel, (trip, trip2)[inverse], 0.0)
             for name, ksel, first, second, trip, trip2 in pairs for inverse in (0, 1)]
    reads[2] = reads[2][:7] + (0.75, 0.0)
    reads[3] = reads[3][:7] + (0.8, 0.0)
    later = [(9, data[1], "", case, splits(7, split, rest=250.0), crossings(0, 3.0), 1, trip, 0.0)
             for case, split, trip in (("k2_after_read", 200.0, 0.7), ("k2_after_idle", 210.0, 0.72))]
    read_case("ksel", reads[:4] + later + reads[4:], stop=111 * NS)

    # Array bench: the smallest split at the trip is 282 mV (bit 0 or 12 of the +row read) against 300 mV with
    # no step, 94.0 %, and the slowest replica takes 320 ps, with the reads and the weak bits in two orders
    nostep = (0x5555, "", "nostep", splits(3, 300.0, rest=320.0), 250)
    array_case("array_weak_last", [nostep, (0x5555, "+row", "+row_idle", splits(12, 282.0, rest=320.0), 320),
                                   (0xAAAA, "-row", "-row_idle", splits(0, 294.0, rest=320.0), 280)])
    array_case("array_weak_first", [(0xAAAA, "-row", "-row_idle", splits(15, 294.0, rest=320.0), 280),
                                    (0x5555, "+row", "+row_idle", splits(0, 282.0, rest=320.0), 320), nostep])

    # Array bench: a bit read the wrong way under the step, a replica that never reaches half supply,
    # no replica saved, and no read under a step
    array_case("array_wrong", [nostep, (0x5555, "+row", "+row_idle", splits(4, -40.0, rest=320.0), 300)])
    array_case("array_no_trip", [nostep, (0x5555, "+row", "+row_idle", splits(4, 280.0), 300, False)])
    array_case("array_no_replica", [nostep, (0x5555, "+row", "+row_idle", splits(4, 280.0), 300)], replica_wave=False)
    array_case("array_no_step", [nostep, nostep])

    # Row bench: with no step 200 mV at the trip (320 mV at SAE) and 220 mV (352 mV); under +row 190 mV at
    # the trip (95.0 %) and 266 mV at SAE (83.1 %); under -row 230 mV and 437 mV after 450 ps; under +sub
    # 150 mV and 240 mV, the smallest split at SAE, with the data 1.6 ns after the access start (1.4 ns
    # after the select). The far ground rises by 100 mV at most with no step. Both orders.
    quiet = [(0x5, "", "checkerboard", [200.0] * 4, 0.3, 1.3, 100.0),
             (0xA, "", "inverse", [220.0] * 4, 0.3, 1.3, 60.0)]
    stepped = [(0x5, "+row", "checkerboard_+row", [200.0, 200.0, 190.0, 200.0], 0.2, 1.3, 150.0),
               (0xA, "-row", "inverse_-row", [230.0] * 4, 0.45, 1.4, 20.0),
               (0x5, "+sub", "checkerboard_+sub", [200.0, 150.0, 200.0, 200.0], 0.3, 1.6, 110.0)]
    row_case("row_weak_last", quiet + stepped)
    row_case("row_weak_first", stepped[::-1] + quiet[::-1])

    # Row bench: column 0 read the wrong way, a replica that trips after SAE, and no read under a row step
    wrong = (0xA, "", "inverse", [-40.0, 220.0, 220.0, 220.0], 0.3, 1.3, 60.0)
    row_case("row_wrong", [quiet[0], wrong, stepped[0]])
    row_case("row_late_trip", quiet + stepped, replica_late=True)
    row_case("row_no_step", quiet + [stepped[2]])

    # Energy: 1 mA for 1 ns in the write period, 0.5 mA for 1 ns in the read period, a spike outside both.
    # Bitline 6 falls to 0.45 V in the read and bitline 11 to 0 V in the write, and a dip to 0.2 V
    # lies outside both periods.
    for name, order in (("energy_write_first", ("write", "read")), ("energy_read_first", ("read", "write"))):
        waves = Waves()
        bitlines = {f"v(xdut.{side}{bit})": [(0, VDD)] for side in ("bl", "blb") for bit in range(BITS)}
        bitlines["v(xdut.bl3)"] += [(2 * NS, VDD), (2.5 * NS, 0.2), (3 * NS, VDD)]
        waves.add("v(vdd)", [(0, VDD), (40 * NS, VDD)])
        current = [(0, 0), (0.5 * NS, -5e-3), (0.6 * NS, 0)]
        rows = [{"kind": "W", "word": 7, "clock_ns": 1.0, "sample_ns": 10.0, "expected": "-"}]
        for index, case in enumerate(order):
            clock = (11 + 10 * index) * NS
            amps = 1e-3 if case == "write" else 0.5e-3
            current += [(clock + 1 * NS, 0), (clock + 1.001 * NS, -amps), (clock + 2 * NS, -amps), (clock + 2.001 * NS, 0)]
            low = bitlines["v(xdut.blb11)" if case == "write" else "v(xdut.bl6)"]
            low += [(clock + 1 * NS, VDD), (clock + 2 * NS, 0.0 if case == "write" else 0.45), (clock + 3 * NS, VDD)]
            rows.append({"kind": "W" if case == "write" else "R", "word": 7, "clock_ns": clock / NS,
                         "sample_ns": clock / NS + 9, "expected": "-" if case == "write" else "0000", "case": case})
        waves.add("i(vvdd)", current + [(40 * NS, 0)])
        waves.add("v(clk)", clock_wave([1 * NS, 11 * NS, 21 * NS], 40 * NS))
        for bit in range(BITS):
            waves.add(f"v(q{bit})", [(0, 0), (40 * NS, 0)])
        for node, points in bitlines.items():
            waves.add(node, points + [(40 * NS, VDD)])
        waves.write(HERE / f"{name}.txt")
        table(HERE / f"{name}.csv", rows)

    # Standby: 0.5 uA over the last 10 ns, after a large start-up current
    waves = Waves()
    waves.add("v(vdd)", [(0, 0), (1 * NS, VDD), (60 * NS, VDD)])
    waves.add("i(vvdd)", [(0, 0), (1 * NS, -2e-3), (5 * NS, -0.5e-6), (60 * NS, -0.5e-6)])
    waves.write(HERE / "standby.txt")

    # Pattern: three wrong bits at sample times, and a glitch between samples that must not count
    waves, rows = Waves(), []
    words = [None, 0x5555, 0x5555, 0xAAAA]
    sampled = [0x0000, 0x5555, 0x5554, 0xAAAA]
    for bit in range(BITS):
        points = [(0, 0)]
        for index, (word, seen) in enumerate(zip(words, sampled)):
            volts = VDD if (seen >> bit) & 1 else 0.0
            if index == 3 and bit == 8:
                volts = 0.6
            if index == 3 and bit == 15:
                volts = 0.0
            points += [(index * 10 * NS + 2 * NS, points[-1][1]), (index * 10 * NS + 2.1 * NS, volts)]
            if index == 1 and bit == 0:
                points += [(15 * NS, volts), (15.1 * NS, 0.0), (15.5 * NS, 0.0), (15.6 * NS, volts)]
        waves.add(f"v(q{bit})", points + [(40 * NS, points[-1][1])])
    waves.add("v(vdd)", [(0, VDD), (40 * NS, VDD)])
    waves.write(HERE / "pattern.txt")
    table(HERE / "pattern.csv", [{"kind": "W" if word is None else "R", "word": 0, "clock_ns": index * 10,
                                   "sample_ns": index * 10 + 9, "expected": "-" if word is None else f"{word:04x}"}
                                  for index, word in enumerate(words)])

    # Pattern parts: two wrong bits in the first half, one in the second, for the side-by-side runner,
    # and one wrong bit in the first quarter of the low-supply set
    parts = (("pattern_a", {(20, 3), (40, 9)}), ("pattern_b", {(30, 0)}),
              ("pattern_low_a", {(20, 5)}), ("pattern_low_b", set()), ("pattern_low_c", set()), ("pattern_low_d", set()))
    for part, wrong in parts:
        with open(HERE.parent.parent.parent / "bench" / f"{part}.csv", newline="") as stream:
            rows = list(csv.DictReader(stream))
        waves = Waves()
        for bit in range(BITS):
            points = [(0, 0.0)]
            for row in rows:
                if row["expected"] == "-":
                    continue
                level = VDD if (int(row["expected"], 16) >> bit) & 1 else 0.0
                if (int(row["cycle"]), bit) in wrong:
                    level = VDD - level
                sample = float(row["sample_ns"]) * NS
                points += [(sample - 1 * NS, level), (sample + 0.5 * NS, level)]
            waves.add(f"v(q{bit})", points + [(float(rows[-1]["sample_ns"]) * NS + 2 * NS, points[-1][1])])
        waves.add("v(vdd)", [(0, VDD), (float(rows[-1]["sample_ns"]) * NS + 2 * NS, VDD)])
        waves.add("v(clk)", [(0, 0), (float(rows[-1]["sample_ns"]) * NS + 2 * NS, 0)])
        waves.write(HERE.parent / "pattern" / f"{part}.txt")

    # An energy run that saved no bitlines
    text = (HERE / "energy_read_first.txt").read_text().splitlines()
    names = text[0].split()
    keep = [index for index, name in enumerate(names) if "xdut.bl" not in name]
    (HERE / "energy_no_bitlines.txt").write_text(
        "\n".join(" ".join(line.split()[index] for index in keep) for line in text) + "\n")

    # A KSEL run that saved no wordline
    text = (HERE / "ksel.txt").read_text().splitlines()
    keep = [index for index, name in enumerate(text[0].split()) if "xdut.wl" not in name]
    (HERE / "ksel_no_wordline.txt").write_text(
        "\n".join(" ".join(line.split()[index] for index in keep) for line in text) + "\n")

    # Garbled and incomplete inputs
    (HERE / "garbled.txt").write_text("time v(vdd) v(q0)\n0 1.2 0\n1e-9 1.2 abc\n")
    (HERE / "no_time.txt").write_text("v(vdd) v(q0)\n1.2 0\n1.2 0\n")
    (HERE / "not_a_table.csv").write_text("cycle,kind\n0,R\n")
    print(f"wrote the cases in {HERE}")


if __name__ == "__main__":
    main()
