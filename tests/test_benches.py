"""The whole-macro pattern and its cut into parts that run side by side."""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import make_benches as benches  # noqa: E402

WORDS = benches.WORDS
CHECKERBOARD = [benches.checkerboard(word) for word in range(WORDS)]
INVERSE = [benches.checkerboard(word, True) for word in range(WORDS)]


class Pattern(unittest.TestCase):
    def test_every_word_reads_each_value_under_both_polarities_of_one_kind(self):
        print("each word's checkerboard and inverse are each read under + and - of one step kind")
        reads = {}
        for access in benches.pattern():
            if access.kind == "R":
                reads.setdefault((access.word, access.data), set()).add(benches.CONDITIONS[access.condition])
        for word in range(WORDS):
            for data in (CHECKERBOARD[word], INVERSE[word]):
                seen = reads[(word, data)]
                kinds = {condition[1:] for condition in seen}
                self.assertEqual(len(kinds), 1, (word, seen))
                self.assertEqual({condition[0] for condition in seen}, {"+", "-"}, (word, seen))
            kinds = {next(iter(reads[(word, data)]))[1:] for data in (CHECKERBOARD[word], INVERSE[word])}
            self.assertEqual(kinds, {"row", "sub"}, word)

    def test_every_word_is_written_both_ways(self):
        print("each word is written with its checkerboard and then its inverse")
        writes = [(access.word, access.data) for access in benches.pattern() if access.kind == "W"]
        self.assertEqual(writes, [(word, CHECKERBOARD[word]) for word in range(WORDS)]
                         + [(word, INVERSE[word]) for word in range(WORDS)])


class Split(unittest.TestCase):
    def test_halves(self):
        print("halves: the second starts from the checkerboard, holding the last word read")
        accesses = benches.pattern()
        parts = benches.split(accesses, 2)
        self.assertEqual([part[0] for part in parts], ["a", "b"])
        self.assertEqual(parts[0][2:], (INVERSE, None))
        self.assertEqual(parts[1][2:], (CHECKERBOARD, CHECKERBOARD[15]))
        self.assertEqual(parts[0][1] + parts[1][1], accesses)

    def test_quarters(self):
        print("quarters: each starts from the data and the output word that the quarter before leaves")
        parts = benches.split(benches.pattern(), 4)
        self.assertEqual([len(part[1]) for part in parts], [24] * 4)
        self.assertEqual(parts[1][2:], (CHECKERBOARD, CHECKERBOARD[7]))
        self.assertEqual(parts[2][2:], (CHECKERBOARD, CHECKERBOARD[15]))
        self.assertEqual(parts[3][2:], (INVERSE, INVERSE[7]))

    def test_a_write_in_an_earlier_part_reaches_the_later_ones(self):
        print("a word written in the first part starts the second with its new data")
        accesses = [benches.Access("W", 3, 0x1234), benches.Access("R", 3, 0x1234),
                    benches.Access("R", 3, 0x1234), benches.Access("R", 3, 0x1234)]
        parts = benches.split(accesses, 2)
        self.assertEqual(parts[1][2][3], 0x1234)
        self.assertEqual(parts[1][2][4], INVERSE[4])
        self.assertEqual(parts[1][3], 0x1234)
        self.assertEqual(parts[0][2][3], INVERSE[3])

    def test_unequal_parts_fail(self):
        print("96 accesses do not cut into 5 parts")
        with self.assertRaises(ValueError):
            benches.split(benches.pattern(), 5)


class ArrayBench(unittest.TestCase):
    def setUp(self):
        self.bench = benches.ArrayBench()
        self.lines = self.bench.text().replace("\n+ ", " ").splitlines()

    def test_array_takes_its_own_ports_with_vss_on_ground(self):
        print("the array instance follows the .subckt line of spice/array.spice, VSS on node 0")
        ports = benches.subcircuit_ports(ROOT / "spice" / "array.spice", "array")
        instance = next(line.split()[1:-1] for line in self.lines if line.startswith("Xarray "))
        self.assertEqual(instance, ["0" if port == "VSS" else port for port in ports])

    def test_only_the_accessed_row_steps_up_before_its_stepped_read(self):
        print("row 5 steps +100 mV in the idle time before the second read, and no other row has a source")
        sources = [line for line in self.lines if line.startswith("Vrow")]
        self.assertEqual([line.split()[0] for line in sources], [f"Vrow{benches.ArrayBench.WORD}"])
        values = sources[0].split("pwl(")[1].rstrip(")").split()
        points = [(float(time.rstrip("n")) * 1e-9, float(volts)) for time, volts in zip(values[::2], values[1::2])]
        start = benches.ArrayBench.ACCESSES[1][0]
        self.assertEqual(points[-1][1], 0.1)
        self.assertLess(points[-1][0], start)
        self.assertGreater(points[-2][0], benches.ArrayBench.ACCESSES[0][0] + benches.ArrayBench.WORDLINE
                           + benches.ArrayBench.OPEN)

    def test_accessed_row_holds_the_word_in_the_table(self):
        print("the accessed row starts with the checkerboard that the table expects")
        rows = self.bench.table()
        self.assertEqual([row["condition"] for row in rows], ["", "+row"])
        word = int(rows[0]["expected"], 16)
        for bit in range(benches.BITS):
            high, low = ("q", "qb") if (word >> bit) & 1 else ("qb", "q")
            self.assertIn(f".ic v(xarray.xb5_{bit}.{high})=0.3 v(xarray.xb5_{bit}.{low})=0", self.lines)


def pwl_level(line, time):
    """Level of a generated PWL source at a time, a rail given as 1 or 0."""
    values = line.split("pwl(")[1].rstrip(")").split()
    level = None
    for point, value in zip(values[::2], values[1::2]):
        if float(point.rstrip("n")) * 1e-9 > time:
            break
        level = 0 if value == "0" else 1
    return level


class RegisteredDeck(unittest.TestCase):
    def setUp(self):
        self.deck = benches.RegisteredDeck("registered", benches.registered_sequence(), 6e-9)
        self.lines = self.deck.text(["v(vdd)"]).splitlines()

    def source(self, name):
        return next(line for line in self.lines if line.startswith(f"V{name.lower()} "))

    def test_each_register_holds_the_next_access_at_each_edge(self):
        print("at every edge each register's D carries the access after the one that the edge starts")
        following = self.deck.accesses[1:] + [benches.Access("N")]
        for name, value_of in self.deck.inputs():
            if name not in benches.RegisteredDeck.REGISTERED:
                continue
            self.assertIn(f"Xregister_{name.lower()} {name} CLK {name}NEXT RESETB VDD 0 sg13g2_dfrbpq_1", self.lines)
            for index, access in enumerate(following):
                edge = self.deck.clock_time(index)
                for time in (edge - 0.5e-9, edge + 0.5e-9):
                    self.assertEqual(pwl_level(self.source(name), time), int(bool(value_of(access))), (name, index))

    def test_reset_is_released_after_the_ramp_and_before_the_first_edge(self):
        print("the registers leave reset between the supply ramp and the first clock edge")
        reset = self.source("reset")
        self.assertEqual(pwl_level(reset, benches.RAMP), 0)
        self.assertEqual(pwl_level(reset, self.deck.clock_time(0) - 1e-9), 1)
        self.assertEqual(self.deck.accesses[0].kind, "N")

    def test_table_checks_the_reads_just_before_the_next_edge(self):
        print("only the six reads are checked, each 50 ps before the next edge")
        rows = self.deck.table()
        checked = [row for row in rows if row["expected"] != "-"]
        self.assertEqual([row["kind"] for row in checked], ["R"] * 6)
        self.assertEqual([int(row["expected"], 16) for row in checked], [0xAAAA, 0x5555, 0x3C3C, 0xC3C3, 0x0F0F, 0xF0F0])
        for row in checked:
            self.assertAlmostEqual(float(row["sample_ns"]), float(row["clock_ns"]) + 6.0 - 0.05, places=4)


if __name__ == "__main__":
    unittest.main(verbosity=2)
