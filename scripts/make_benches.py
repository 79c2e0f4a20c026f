#!/usr/bin/env python3
"""Write the testbenches of the macro and of the array, and their access tables."""
import argparse
import csv
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parent.parent
WORDS, BITS = 16, 16
CONDITIONS = ("+row", "-row", "+sub", "-sub")
TIMINGS = ("clk", "wl", "det")
# The substrate is stepped through the same 20 ohm as a row ground. Through 200 ohm
# its node stalled ngspice, and the stiffer source only brings the step on faster.
ROW_OHMS, SUBSTRATE_OHMS, INPUT_OHMS = 20, 20, 100
STEP_VOLTS, EDGE = 0.1, 50e-12
SUBSTRATE_FARADS = 2e-12
OUTPUT_NODES = ("qi", "qb")
RAMP, SETTLE = 5e-9, 5e-9
SAMPLE_LEAD = 50e-12
START = RAMP + SETTLE


def cell_node(row, bit, node):
    """A bitcell's inner node as the extracted array names it (xb0_0/q becomes xb0_0_q)."""
    return f"xb{row}_{bit}_{node}"


def checkerboard(word, inverse=False):
    value = sum(1 << bit for bit in range(BITS) if (word + bit) % 2)
    return value ^ 0xFFFF if inverse else value


class Access:
    def __init__(self, kind, word=0, data=0, condition=None, timing="wl", ksel=0, case=""):
        self.kind, self.word, self.data = kind, word, data
        self.condition, self.timing, self.ksel, self.case = condition, timing, ksel, case


def pattern():
    """Write the checkerboard and its inverse, reading each under both polarities of one kind."""
    first = [(word % 4) for word in range(WORDS)]
    reads = [(0, 2, 1, 3)[word % 4] for word in range(WORDS)]
    accesses = [Access("W", w, checkerboard(w), first[w]) for w in range(WORDS)]
    accesses += [Access("R", w, checkerboard(w), reads[w]) for w in range(WORDS)]
    accesses += [Access("R", w, checkerboard(w), reads[w] ^ 1) for w in range(WORDS)]
    accesses += [Access("W", w, checkerboard(w, True), first[w] ^ 1) for w in range(WORDS)]
    accesses += [Access("R", w, checkerboard(w, True), reads[w] ^ 2) for w in range(WORDS)]
    accesses += [Access("R", w, checkerboard(w, True), reads[w] ^ 3) for w in range(WORDS)]
    return accesses


def split(accesses, count):
    """Equal parts of an access list, each with the cell data and the output word that the accesses before it leave."""
    if len(accesses) % count:
        raise ValueError(f"{len(accesses)} accesses do not cut into {count} equal parts")
    cells, output, size, parts = [checkerboard(word, True) for word in range(WORDS)], None, len(accesses) // count, []
    for index in range(count):
        chunk = accesses[index * size:(index + 1) * size]
        parts.append(("abcdefgh"[index], chunk, list(cells), output))
        for access in chunk:
            if access.kind == "W":
                cells[access.word] = access.data
            elif access.kind == "R":
                output = access.data
    return parts


def read_sequence():
    """Near and far rows, a repeated read, every step case at three timings, then k = 2 and k = 8."""
    near, far = 0, WORDS - 1
    accesses = [Access("W", near, checkerboard(near)), Access("W", far, checkerboard(far)),
                Access("R", far, checkerboard(far), case="far"),
                Access("N"),
                Access("R", near, checkerboard(near), case="near"),
                Access("R", near, checkerboard(near), case="repeat")]
    word = far
    for timing in TIMINGS:
        for condition in range(4):
            accesses.append(Access("R", word, checkerboard(word), condition, timing,
                                   case=f"{CONDITIONS[condition][0]}{CONDITIONS[condition][1:]}_{timing}"))
            word = near if word == far else far
    accesses.append(Access("R", word, checkerboard(word), ksel=1, case="k2"))
    word = near if word == far else far
    accesses.append(Access("R", word, checkerboard(word), ksel=2, case="k8"))
    return accesses


def track_sequence():
    word = 5
    return [Access("W", word, checkerboard(word)),
            Access("R", word, checkerboard(word), case="nostep"),
            Access("R", word, checkerboard(word), 0, "wl", case="+row_wl"),
            Access("R", word, checkerboard(word), 1, "wl", case="-row_wl")]


def energy_sequence():
    word = 7
    return [Access("W", word, checkerboard(word)), Access("R", word, checkerboard(word)),
            Access("W", word, checkerboard(word, True), case="write"),
            Access("R", word, checkerboard(word, True), case="read")]


def registered_sequence():
    """An idle edge out of reset, then six writes and six reads of the same words."""
    words = (0, 15, 1, 14, 6, 9)
    data = (0xAAAA, 0x5555, 0x3C3C, 0xC3C3, 0x0F0F, 0xF0F0)
    return ([Access("N")] + [Access("W", word, value) for word, value in zip(words, data)]
            + [Access("R", word, value) for word, value in zip(words, data)])


def cycle_sequence():
    """Back-to-back reads and writes of two rows at the minimum cycle."""
    one, two = 3, 12
    return [Access("W", one, checkerboard(one)), Access("W", two, checkerboard(two)),
            Access("R", one, checkerboard(one)), Access("R", two, checkerboard(two)),
            Access("W", one, checkerboard(one, True)), Access("R", one, checkerboard(one, True)),
            Access("W", two, checkerboard(two, True)), Access("R", two, checkerboard(two, True)),
            Access("R", one, checkerboard(one, True)), Access("W", one, checkerboard(one)),
            Access("R", one, checkerboard(one)), Access("R", two, checkerboard(two, True))]


def ksel_sequence():
    """Write and read both data values at every KSEL setting.

    KSEL is static, so it changes only across an idle cycle. The bench moves an input a
    quarter period into the access before the one that uses it, which would otherwise
    land inside a read.
    """
    word, accesses = 9, []
    for ksel, name in ((0, "k4"), (1, "k2"), (2, "k8"), (3, "k8b")):
        if accesses:
            accesses.append(Access("N", word, ksel=accesses[-1].ksel))
        for inverse in (False, True):
            data = checkerboard(word, inverse)
            accesses += [Access("W", word, data, ksel=ksel),
                         Access("R", word, data, ksel=ksel, case=f"{name}_{'inverse' if inverse else 'checkerboard'}")]

        # Read again after a read and after two idle cycles at k = 2, where the most tracking cells
        # of the row float, so the replica's time shows any history of their inner nodes
        if ksel == 1:
            accesses += [Access("R", word, data, ksel=ksel, case="k2_after_read"),
                         Access("N", word, ksel=ksel), Access("N", word, ksel=ksel),
                         Access("R", word, data, ksel=ksel, case="k2_after_idle")]
    return accesses


class Deck:
    """PWL stimulus for a list of accesses, one clock period each."""

    CORE = "xdut."

    def __init__(self, title, accesses, period, steps=True, reltol="1e-4"):
        self.title, self.accesses, self.period, self.steps, self.reltol = title, accesses, period, steps, reltol
        self.start = START

    def clock_time(self, index):
        return self.start + index * self.period

    def end(self):
        return self.clock_time(len(self.accesses)) + 0.25 * self.period

    @staticmethod
    def pwl(points):
        text, last = [], None
        for time, value in points:
            if last is not None and time <= last:
                time = last + 1e-12
            text.append(f"{time * 1e9:.4f}n {value}")
            last = time
        return "pwl(" + " ".join(text) + ")"

    def logic(self, value_of, level="{vdd}", accesses=None):
        """PWL of a digital input that changes a quarter period after each rising clock edge."""
        accesses = self.accesses if accesses is None else accesses
        points, state = [(0, level if value_of(accesses[0]) else 0)], value_of(accesses[0])
        for index in range(1, len(accesses)):
            new = value_of(accesses[index])
            if new != state:
                time = self.clock_time(index - 1) + 0.25 * self.period
                points += [(time, level if state else 0), (time + EDGE, level if new else 0)]
                state = new
        return self.pwl(points)

    def clock(self):
        points = [(0, 0)]
        for index in range(len(self.accesses)):
            rise = self.clock_time(index) - EDGE / 2
            points += [(rise, 0), (rise + EDGE, "{vdd}"),
                       (rise + self.period / 2, "{vdd}"), (rise + self.period / 2 + EDGE, 0)]
        return self.pwl(points)

    def step(self, chosen):
        """PWL of one step source; chosen(access) gives +1, -1 or 0."""
        points = [(0, 0)]
        for index, access in enumerate(self.accesses):
            sign = chosen(access)
            if not sign:
                continue
            offset = {"clk": "0", "wl": "t_wl", "det": "t_det"}[access.timing]
            clock = self.clock_time(index)
            value = f"{{{sign}*step_on*{STEP_VOLTS}}}"
            back = clock + 0.7 * self.period
            points.append((f"{{{clock:.6e}+{offset}-{EDGE:.3e}}}", 0))
            points.append((f"{{{clock:.6e}+{offset}+{EDGE:.3e}}}", value))
            points += [(back, value), (back + 2 * EDGE, 0)]
        return "pwl(" + " ".join(f"{t if isinstance(t, str) else f'{t * 1e9:.4f}n'} {v}" for t, v in points) + ")"

    def ports(self):
        return ["CLK", "EN", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)] \
            + [f"Q{i}" for i in range(BITS)] + ["KSEL0", "KSEL1", "VDD", "0", "VSUB"]

    def head(self):
        return [self.title,
                "* Generated by scripts/make_benches.py; edit the generator, not this file.",
                "",
                ".include ../spice/cuatracksram.spice",
                ".param vdd=1.2",
                ".param step_on=0 t_wl=0.6e-9 t_det=1.5e-9",
                f".option reltol={self.reltol}",
                # KLU gave the track bench's figures of Sparse 1.3 to the last digit, in 16 % less time
                ".option klu"]

    def grounds(self):
        lines = ["",
                 "* Substrate through its source impedance",
                 f"Vsubstrate SUBSTRATE 0 {self.step(lambda a: (0, 0, 1, -1)[a.condition] if self.steps and a.condition is not None else 0)}",
                 f"Rsubstrate SUBSTRATE VSUB {SUBSTRATE_OHMS}",
                 "* The substrate's own capacitance keeps ngspice from stalling on VSUB when the sense",
                 "* amplifiers fire. Behind 20 ohm it adds a 40 ps time constant to the 100 ps edge, a",
                 "* tenth of what it would add behind the plan's 200 ohm.",
                 f"Csubstrate VSUB 0 {SUBSTRATE_FARADS * 1e12:g}p"]
        lines += ["",
                  "* Row grounds through their source impedance"]
        for row in range(WORDS):
            lines += [f"Vrow{row} ROW{row} 0 {self.step(lambda a, r=row: (1, -1, 0, 0)[a.condition] if self.steps and a.condition is not None and a.word == r else 0)}",
                      f"Rrow{row} ROW{row} VSSR{row} {ROW_OHMS}"]
        return lines

    @staticmethod
    def inputs():
        """Each input pin and its level in an access."""
        inputs = [("EN", lambda a: a.kind in "RW"), ("WE", lambda a: a.kind == "W")]
        inputs += [(f"A{i}", lambda a, i=i: (a.word >> i) & 1) for i in range(4)]
        inputs += [(f"D{i}", lambda a, i=i: a.kind == "W" and (a.data >> i) & 1) for i in range(BITS)]
        inputs += [(f"KSEL{i}", lambda a, i=i: (a.ksel >> i) & 1) for i in range(2)]
        return inputs

    def drivers(self):
        lines = ["", "* Clock and inputs through a driver's impedance",
                 f"Vclk CLKIN 0 {self.clock()}", f"Rclk CLKIN CLK {INPUT_OHMS}"]
        for name, value_of in self.inputs():
            lines += [f"V{name.lower()} {name}IN 0 {self.logic(value_of)}", f"R{name.lower()} {name}IN {name} {INPUT_OHMS}"]
        return lines

    def macro(self):
        lines = ["", "* Macro and pin loads", "Xdut " + " ".join(self.ports() + [f"VSSR{i}" for i in range(WORDS)]) + " sram16x16"]
        return lines + [f"Cq{i} Q{i} 0 10f" for i in range(BITS)]

    def text(self, save, extra_control=(), initial=None, output=None):
        lines = self.head()
        lines += ["",
                  "* Supply ramp",
                  f"Vvdd VDD 0 pwl(0 0 {RAMP * 1e9:.3f}n {{vdd}})"]
        lines += self.grounds() + self.drivers() + self.macro()
        if initial is not None:
            lines += ["", "* Power-up state of the cells, a small imbalance that the supply ramp amplifies"]
            for row in range(WORDS):
                for bit in range(BITS):
                    high, low = ("q", "qb") if (initial[row] >> bit) & 1 else ("qb", "q")
                    lines.append(f".ic v({self.CORE}xarray.{cell_node(row, bit, high)})=0.3 v({self.CORE}xarray.{cell_node(row, bit, low)})=0")
        if output is not None:
            lines += ["", "* Output latches holding the word read before this run"]
            for bit in range(BITS):
                high, low = OUTPUT_NODES if (output >> bit) & 1 else OUTPUT_NODES[::-1]
                lines.append(f".ic v({self.CORE}xdatapath.xq{bit}.{high})=0.3 v({self.CORE}xdatapath.xq{bit}.{low})=0")
        lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(save)]
        lines += list(extra_control)
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    def table(self, output=None):
        """One row an access: its clock edge, sample time, and the word expected at Q."""
        rows, expected = [], output
        for index, access in enumerate(self.accesses):
            if access.kind == "R":
                expected = access.data
            rows.append({"cycle": index, "kind": access.kind, "word": access.word,
                         "clock_ns": f"{self.clock_time(index) * 1e9:.4f}",
                         "sample_ns": f"{(self.clock_time(index) + 0.9 * self.period) * 1e9:.4f}",
                         "expected": "-" if expected is None else f"{expected:04x}",
                         "condition": "" if access.condition is None else CONDITIONS[access.condition],
                         "timing": access.timing if access.condition is not None else "",
                         "ksel": access.ksel, "case": access.case})
        return rows


class RegisteredDeck(Deck):
    """The product level with its inputs from kit flip-flops clocked by the macro's own clock."""

    CORE = "xdut.xcore."
    REGISTERED = ["EN", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)]

    def __init__(self, title, accesses, period, reltol="1e-4"):
        super().__init__(title, accesses, period, steps=False, reltol=reltol)

    def head(self):
        return [self.title,
                "* Generated by scripts/make_benches.py; edit the generator, not this file.",
                "",
                ".include ../spice/cuatracksram.spice",
                "* ngspice expands PDK_ROOT here when the deck is run by hand. signoff drops this line",
                "* and supplies the same cells from the kit itself.",
                ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
                ".param vdd=1.2",
                f".option reltol={self.reltol}",
                ".option klu"]

    def grounds(self):
        return ["",
                "* Substrate through its tap resistance, with its own capacitance",
                f"Rsubstrate VSUB 0 {SUBSTRATE_OHMS}",
                f"Csubstrate VSUB 0 {SUBSTRATE_FARADS * 1e12:g}p"]

    def drivers(self):
        release = self.clock_time(0) - self.period / 2
        following = self.accesses[1:] + [Access("N")]
        lines = ["", "* Clock through a driver's impedance and two kit buffers to the macro and the registers",
                 f"Vclk CLKIN 0 {self.clock()}", f"Rclk CLKIN CLKPAD {INPUT_OHMS}",
                 "Xclkbuf CLKBUF CLKPAD VDD 0 sg13g2_buf_4",
                 "Xclkdrive CLK CLKBUF VDD 0 sg13g2_buf_8",
                 "",
                 "* Register reset, held through the supply ramp and released while the clock is low",
                 f"Vreset RESETIN 0 {self.pwl([(0, 0), (release, 0), (release + EDGE, '{vdd}')])}",
                 f"Rreset RESETIN RESETB {INPUT_OHMS}",
                 "",
                 "* Registered inputs",
                 "* Each register's D carries the access after the one that its clock edge starts, so the",
                 "* register's output moves to that access just after the edge, as a self-test engine's",
                 "* registers do. Reset holds EN low for the first edge."]
        for name, value_of in self.inputs():
            if name in self.REGISTERED:
                lines += [f"V{name.lower()} {name}IN 0 {self.logic(value_of, accesses=following)}",
                          f"R{name.lower()} {name}IN {name}NEXT {INPUT_OHMS}",
                          f"Xregister_{name.lower()} {name} CLK {name}NEXT RESETB VDD 0 sg13g2_dfrbpq_1"]
        lines += ["", "* KSEL = 00 through the drivers' impedance"]
        return lines + [f"Rksel{i} KSEL{i} 0 {INPUT_OHMS}" for i in range(2)]

    def macro(self):
        lines = ["", "* Macro and pin loads", "Xdut " + " ".join(self.ports()) + " cuatracksram"]
        return lines + [f"Cq{i} Q{i} 0 10f" for i in range(BITS)]

    def table(self, output=None):
        """Reads checked just before the next clock edge, and nothing else."""
        rows = super().table(output)
        for index, row in enumerate(rows):
            row["sample_ns"] = f"{(self.clock_time(index + 1) - SAMPLE_LEAD) * 1e9:.4f}"
            if row["kind"] != "R":
                row["expected"] = "-"
        return rows


def tran(end):
    """Transient of a whole-macro bench, printed every 0.1 ns with steps of at most 50 ps."""
    return f"tran 0.1n {end * 1e9:.3f}n 0 0.05n uic"


def calibrate(deck, word):
    """Find the wordline and detector times of the first access, then switch the steps on."""
    return [tran(deck.clock_time(1)),
            "let half = v(vdd)[length(v(vdd)) - 1] / 2",
            f"meas tran calibration_clock when v(clk)=$&half rise=1 from={deck.clock_time(0) * 1e9 - 1:.3f}n",
            f"meas tran calibration_wl when v(xdut.wl{word})=$&half rise=1 from={deck.clock_time(0) * 1e9 - 1:.3f}n",
            f"meas tran calibration_det when v(xdut.det)=$&half rise=1 from={deck.clock_time(0) * 1e9 - 1:.3f}n",
            "let wordline_delay = calibration_wl - calibration_clock",
            "let detector_delay = calibration_det - calibration_clock",
            "alterparam t_wl = $&wordline_delay",
            "alterparam t_det = $&detector_delay",
            "alterparam step_on = 1",
            "reset"]


def standby(initial, length=400e-9, window=100e-9):
    """The product level with its clock stopped, from a supply ramp."""
    ports = ["CLK", "EN", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)] \
        + [f"Q{i}" for i in range(BITS)] + ["KSEL0", "KSEL1", "VDD", "0", "VSUB"]
    lines = ["cuatracksram standby current after a supply ramp",
             "* Generated by scripts/make_benches.py; edit the generator, not this file.",
             "",
             ".include ../spice/cuatracksram.spice",
             ".param vdd=1.32",
             ".option method=gear reltol=1e-4",
             "",
             "* Supply ramp",
             f"Vvdd VDD 0 pwl(0 0 {RAMP * 1e9:.3f}n {{vdd}})",
             "",
             "* Substrate tied to ground through its tap resistance. Its capacitance to ground keeps",
             "* VSUB from stalling ngspice during the ramp at slow, low-supply corners.",
             f"Rsubstrate VSUB 0 {SUBSTRATE_OHMS}",
             f"Csubstrate VSUB 0 {SUBSTRATE_FARADS * 1e12:g}p",
             "",
             "* Inputs held low by their drivers"]
    for name in ["CLK", "EN", "WE"] + [f"A{i}" for i in range(4)] + [f"D{i}" for i in range(BITS)] + ["KSEL0", "KSEL1"]:
        lines.append(f"R{name.lower()} {name} 0 {INPUT_OHMS}")
    lines += ["", "* Macro and pin loads", "Xdut " + " ".join(ports) + " cuatracksram"]
    lines += [f"Cq{i} Q{i} 0 10f" for i in range(BITS)]
    lines += ["", "* Power-up state of the cells and output latches, so that none starts balanced"]
    lines += [f".ic v(xdut.xcore.xarray.{cell_node(row, bit, 'q' if (initial[row] >> bit) & 1 else 'qb')})=0.3"
              for row in range(WORDS) for bit in range(BITS)]
    lines += [f".ic v(xdut.xcore.xdatapath.xq{bit}.{OUTPUT_NODES[bit % 2]})=0.3" for bit in range(BITS)]
    save = ["v(vdd)", "i(vvdd)"]
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames", "save " + " ".join(save),
              f"tran 1n {length * 1e9:.0f}n uic", "wrdata standby.txt " + " ".join(save), ".endc", ".end", ""]
    (ROOT / "bench" / "standby.spice").write_text("\n".join(lines))
    print(f"wrote bench/standby.spice, averaged over the last {window * 1e9:.0f} ns")


def subcircuit_ports(path, name):
    """Ports of a subcircuit, read from its .subckt line and the continuations after it."""
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"(?im)^\.subckt\s+{name}\s+(.*)$", text)
    if not match:
        raise ValueError(f"{path} defines no subcircuit {name}")
    return match[1].split()


class ArrayBench:
    """The array alone with one precharge, sense amplifier and write driver a column, driven directly from idle."""

    WORD = 5
    # Access starts, where IDLE falls and PREB rises, the first with no step and the second stepped
    ACCESSES = ((6.5e-9, ""), (8.7e-9, "+row"))
    # Wordline rise after the access start, time it stays up, and its fall to the precharge
    WORDLINE, OPEN, RELEASE = 0.2e-9, 1.0e-9, 0.1e-9
    STEP_LEAD = 0.5e-9
    # kdecode at KSEL = 00 ties TEN3 and TEN4 high, holds TEN2 and TEN5 high, and holds the rest low
    TIED, HELD, OFF = (3, 4), (2, 5), (0, 1, 6, 7)
    CELLS = ("bitcell", "trackcell", "array", "precharge", "senseamp", "writedriver", "detector")

    def __init__(self):
        self.data = checkerboard(self.WORD)

    def end(self):
        return self.ACCESSES[-1][0] + self.WORDLINE + self.OPEN

    def idle_wave(self, idle_level, access_level):
        """PWL that follows the supply ramp at its idle level and leaves that level for every access."""
        points = [(0, 0), (RAMP, idle_level)]
        for start, _ in self.ACCESSES:
            stop = start + self.WORDLINE + self.OPEN + self.RELEASE
            points += [(start - EDGE / 2, idle_level), (start + EDGE / 2, access_level),
                       (stop - EDGE / 2, access_level), (stop + EDGE / 2, idle_level)]
        return Deck.pwl(points)

    def wordline_input(self):
        points = [(0, 0), (RAMP, "{vdd}")]
        for start, _ in self.ACCESSES:
            rise = start + self.WORDLINE
            points += [(rise - EDGE / 2, "{vdd}"), (rise + EDGE / 2, 0),
                       (rise + self.OPEN - EDGE / 2, 0), (rise + self.OPEN + EDGE / 2, "{vdd}")]
        return Deck.pwl(points)

    def step(self):
        points = [(0, 0)]
        for start, condition in self.ACCESSES:
            if condition:
                points += [(start - self.STEP_LEAD - EDGE, 0),
                           (start - self.STEP_LEAD + EDGE, {"+row": 1, "-row": -1}[condition] * STEP_VOLTS)]
        return Deck.pwl(points)

    def text(self):
        word, columns = self.WORD, range(BITS)
        bitlines = [f"BL{bit}" for bit in columns] + [f"BLB{bit}" for bit in columns]
        saved = ["v(vdd)", "v(rbl)", f"v(wl{word})"] + [f"v({name.lower()})" for name in bitlines]
        ports = ["0" if port.upper() == "VSS" else port for port in subcircuit_ports(ROOT / "spice" / "array.spice", "array")]
        lines = ["cuatracksram array split at the replica's trip under a row-ground step",
                 "* Generated by scripts/make_benches.py; edit the generator, not this file.",
                 ""]
        lines += [f".include ../spice/{cell}.spice" for cell in self.CELLS]
        lines += [".param vdd=1.2",
                  ".option reltol=5e-4",
                  ".option klu",
                  "",
                  "* Supply ramp",
                  f"Vvdd VDD 0 pwl(0 0 {RAMP * 1e9:.3f}n {{vdd}})",
                  "",
                  "* Substrate through its tap resistance, with its own capacitance",
                  f"Rsubstrate VSUB 0 {SUBSTRATE_OHMS}",
                  f"Csubstrate VSUB 0 {SUBSTRATE_FARADS * 1e12:g}p",
                  "",
                  "* Row grounds through their source impedance, the accessed row stepped while idle before its second read"]
        for row in range(WORDS):
            if row == word:
                lines += [f"Vrow{row} ROW{row} 0 {self.step()}", f"Rrow{row} ROW{row} VSSR{row} {ROW_OHMS}"]
            else:
                lines.append(f"Rrow{row} VSSR{row} 0 {ROW_OHMS}")
        lines += ["",
                  "* Precharge and strap reset, released for each access",
                  f"Vpreb PREB 0 {self.idle_wave(0, '{vdd}')}",
                  f"Vidle IDLE 0 {self.idle_wave('{vdd}', 0)}",
                  "",
                  "* Tracking enables for k = 4, driven as kdecode drives them at KSEL = 00"]
        lines += [f"XPten{line} TEN{line} 0 VDD VDD sg13_lv_pmos w=1u l=0.13u" for line in self.TIED]
        lines += [f"XPten{line} TEN{line} 0 VDD VDD sg13_lv_pmos w=0.8u l=0.13u" for line in self.HELD]
        lines += [f"XNten{line} TEN{line} VDD 0 VSUB sg13_lv_nmos w=0.3u l=0.13u" for line in self.OFF]
        lines += ["",
                  "* Wordline driver of the accessed row, the row decoder's output stage behind its header",
                  f"Vwordline WLB 0 {self.wordline_input()}",
                  "XPheader VWL 0 VDD VDD sg13_lv_pmos w=16u l=0.2u ng=4",
                  f"XPwl WL{word} WLB VWL VDD sg13_lv_pmos w=5u l=0.13u",
                  f"XNwl WL{word} WLB 0 VSUB sg13_lv_nmos w=1.5u l=0.13u",
                  "XCvwl VWL VSUB cparasitic c=10f",
                  "",
                  "* Other wordlines held low"]
        lines += [f"Vwl{row} WL{row} 0 0" for row in range(WORDS) if row != word]
        lines += ["",
                  "* Array" + (", its VSS port (wire loads only) on ground" if "0" in ports else ""),
                  "Xarray " + " ".join(ports[:WORDS + 2 * BITS]),
                  "+ " + " ".join(ports[WORDS + 2 * BITS:]) + " array",
                  "",
                  "* Column periphery, the sense amplifiers and write drivers off and the data latches holding a 1"]
        for bit in columns:
            lines += [f"Xprecharge{bit} BL{bit} BLB{bit} PREB VDD precharge",
                      f"Xsenseamp{bit} BL{bit} BLB{bit} 0 OUT{bit} OUTB{bit} VDD 0 VSUB senseamp",
                      f"Xwritedriver{bit} BL{bit} BLB{bit} VDD 0 0 0 VSUB writedriver"]
        lines += ["",
                  "* Replica precharge and detector, RD low so that SAE stays low",
                  "Xprecharge_replica RBL RBLDUMMY PREB VDD precharge",
                  "Xdetector RBL 0 SAE DET VDD 0 VSUB detector",
                  "",
                  "* Power-up state of the cells, the accessed row holding its checkerboard and the others the inverse"]
        for row in range(WORDS):
            stored = self.data if row == word else checkerboard(row, True)
            for bit in columns:
                high, low = ("q", "qb") if (stored >> bit) & 1 else ("qb", "q")
                lines.append(f".ic v(xarray.xb{row}_{bit}.{high})=0.3 v(xarray.xb{row}_{bit}.{low})=0")
        lines += ["",
                  ".control",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "save " + " ".join(saved),
                  tran(self.end()),
                  "wrdata array_split.txt " + " ".join(saved),
                  ".endc",
                  ".end",
                  ""]
        return "\n".join(lines)

    def table(self):
        """One row a read: its access start, the end of its window, the stored word and its step."""
        rows = []
        for index, (start, condition) in enumerate(self.ACCESSES):
            rows.append({"cycle": index, "kind": "R", "word": self.WORD, "clock_ns": f"{start * 1e9:.4f}",
                         "sample_ns": f"{(start + self.WORDLINE + self.OPEN) * 1e9:.4f}", "expected": f"{self.data:04x}",
                         "condition": condition, "timing": "idle" if condition else "", "ksel": 0,
                         "case": f"{condition}_idle" if condition else "nostep"})
        return rows

    def write(self):
        (ROOT / "bench" / "array_split.spice").write_text(self.text())
        rows = self.table()
        with open(ROOT / "bench" / "array_split.csv", "w", newline="") as stream:
            writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
            writer.writeheader()
            writer.writerows(rows)
        print(f"wrote bench/array_split.spice and bench/array_split.csv ({len(rows)} reads of word {self.WORD})")


def calibration(deck):
    return [f"v(xdut.wl{deck.accesses[0].word})", "v(xdut.det)"]


def write(name, deck, save, control, initial=None, output=None):
    if initial is None:
        initial = [checkerboard(word, True) for word in range(WORDS)]
    (ROOT / "bench" / f"{name}.spice").write_text(deck.text(save, control, initial, output))
    rows = deck.table(output)
    with open(ROOT / "bench" / f"{name}.csv", "w", newline="") as stream:
        writer = csv.DictWriter(stream, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"wrote bench/{name}.spice and bench/{name}.csv ({len(deck.accesses)} accesses)")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--period", type=float, default=6.0, help="clock period in ns")
    parser.add_argument("--minimum", type=float, default=6.0, help="minimum clock period in ns, for the cycle bench")
    parser.add_argument("--low-period", type=float, default=10.0, help="clock period in ns of the pattern below 1.08 V")
    parser.add_argument("--reltol", default="5e-4", help="ngspice reltol of the whole-macro benches")
    args = parser.parse_args()
    period, minimum, low_period, reltol = args.period * 1e-9, args.minimum * 1e-9, args.low_period * 1e-9, args.reltol
    quantities = ["v(vdd)", "v(clk)"] + [f"v(q{i})" for i in range(BITS)]
    bitlines = [f"v(xdut.bl{i})" for i in range(BITS)] + [f"v(xdut.blb{i})" for i in range(BITS)]
    sense = ["v(xdut.sae)", "v(xdut.rbl)"] + bitlines

    # Cut the pattern into parts that run side by side, in quarters at the low supply's longer clock
    sets = (("pattern", period, "", 2), ("pattern_low", low_period, f" at {args.low_period:g} ns", 4))
    for prefix, clock, label, count in sets:
        for letter, part, initial, output in split(pattern(), count):
            name = f"{prefix}_{letter}"
            deck = Deck(f"cuatracksram pattern under row-ground and substrate steps, part {letter} of {count}{label}",
                        part, clock, reltol=reltol)
            write(name, deck, quantities + calibration(deck),
                  calibrate(deck, deck.accesses[0].word) + [tran(deck.end()), f"wrdata {name}.txt " + " ".join(quantities)],
                  initial, output)

    deck = Deck("cuatracksram read sequence under row-ground and substrate steps", read_sequence(), period, reltol=reltol)
    write("read", deck, quantities + sense + calibration(deck),
          calibrate(deck, deck.accesses[0].word) + [tran(deck.end()), "wrdata read.txt " + " ".join(quantities + sense)])

    # Keep the wordline, detector and row ground of the tracked read for the datasheet's plot
    deck = Deck("cuatracksram tracking ratio under row-ground steps", track_sequence(), period, reltol=reltol)
    plotted = calibration(deck) + [f"v(vssr{deck.accesses[0].word})"]
    write("track", deck, quantities + sense + plotted,
          calibrate(deck, deck.accesses[0].word) + [tran(deck.end()), "wrdata track.txt " + " ".join(quantities + sense + plotted)])

    standby([checkerboard(word) for word in range(WORDS)])

    deck = Deck("cuatracksram read and write energy", energy_sequence(), period, steps=False, reltol=reltol)
    write("energy", deck, quantities + ["i(vvdd)"] + bitlines,
          [tran(deck.end()), "wrdata energy.txt " + " ".join(quantities + ["i(vvdd)"] + bitlines)])

    deck = Deck("cuatracksram back-to-back accesses at the minimum cycle", cycle_sequence(), minimum, steps=False, reltol=reltol)
    write("cycle", deck, quantities,
          [tran(deck.end()), "wrdata cycle.txt " + " ".join(quantities)])

    ArrayBench().write()

    # Start each written word from the complement of its data, so that a lost write shows at Q
    deck = RegisteredDeck("cuatracksram inputs from kit flip-flops on the macro's clock", registered_sequence(),
                          period, reltol=reltol)
    initial = [checkerboard(word, True) for word in range(WORDS)]
    for access in deck.accesses:
        if access.kind == "W":
            initial[access.word] = access.data ^ 0xFFFF
    write("registered", deck, quantities, [tran(deck.end()), "wrdata registered.txt " + " ".join(quantities)], initial)

    deck = Deck("cuatracksram writes and reads at every KSEL setting", ksel_sequence(), period, steps=False, reltol=reltol)
    wordline = [f"v(xdut.wl{deck.accesses[0].word})"]
    write("ksel", deck, quantities + sense + wordline,
          [tran(deck.end()), "wrdata ksel.txt " + " ".join(quantities + sense + wordline)])


if __name__ == "__main__":
    main()
