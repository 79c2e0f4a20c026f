"""Known answers of the per-block energy split."""
import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "energy_split"
sys.path.insert(0, str(ROOT / "scripts"))

import energy_split  # noqa: E402
from measure import MeasureError, read_accesses, read_waves  # noqa: E402

# Two pulses in waves.txt at 1.2 V: 2 mA for 1.1 ns, then 1 mA for 1.0 ns
FIRST_PJ = 2.64
SECOND_PJ = 1.2


def run(*argv):
    """Exit status of the split and what it printed to stderr."""
    errors = io.StringIO()
    with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(errors):
        status = energy_split.main(list(argv))
    return status, errors.getvalue()


def energies(accesses):
    """Energy of each case and block of waves.txt, in pJ."""
    waves = read_waves(CASES / "waves.txt")
    found = energy_split.periods(read_accesses(CASES / accesses))
    return {(case, block): energy_split.period_energy(waves, waves[f"isplit_{block}"], *found[case]) * 1e12
            for case in found for block in ("control", "precharge")}


class PeriodEnergy(unittest.TestCase):
    def test_known_pulses_in_both_orders(self):
        print("energy of two pulses, read first and write first")
        first = energies("read_first.csv")
        self.assertAlmostEqual(first["read", "control"], FIRST_PJ, places=6)
        self.assertAlmostEqual(first["write", "precharge"], SECOND_PJ, places=6)
        self.assertAlmostEqual(first["read", "precharge"], 0.0, places=9)
        self.assertAlmostEqual(first["write", "control"], 0.0, places=9)

        second = energies("write_first.csv")
        self.assertAlmostEqual(second["write", "control"], FIRST_PJ, places=6)
        self.assertAlmostEqual(second["read", "precharge"], SECOND_PJ, places=6)

    def test_supply_current_keeps_its_sign(self):
        print("sign of the supply source's current")
        waves = read_waves(CASES / "waves.txt")
        read = energy_split.periods(read_accesses(CASES / "read_first.csv"))["read"]
        self.assertAlmostEqual(energy_split.period_energy(waves, waves["i(vvdd)"], *read) * 1e12, -FIRST_PJ, places=6)

    def test_periods_run_from_clock_to_next_clock(self):
        print("periods of the access table")
        found = energy_split.periods(read_accesses(CASES / "read_first.csv"))
        numpy.testing.assert_allclose(found["read"], (15.9e-9, 21.9e-9), rtol=1e-9)
        numpy.testing.assert_allclose(found["write"], (21.9e-9, 27.3e-9), rtol=1e-9)

    def test_period_outside_the_run_fails(self):
        print("a period past the end of the waves")
        waves = read_waves(CASES / "short_waves.txt")
        with self.assertRaises(MeasureError):
            energy_split.period_energy(waves, waves["isplit_control"], 15.9e-9, 21.9e-9)

    def test_table_without_a_write_fails(self):
        print("an access table with no write")
        with self.assertRaises(MeasureError):
            energy_split.periods(read_accesses(CASES / "no_write.csv"))


class DeckRewriting(unittest.TestCase):
    def setUp(self):
        self.lines = energy_split.flatten(CASES / "bench.spice")

    def test_top_level_is_inlined_and_includes_made_absolute(self):
        print("flattening the tiny bench")
        self.assertTrue(any(line.lower().startswith(".subckt sram16x16 ") for line in self.lines))
        includes = [line.split()[1] for line in self.lines if line.lower().startswith(".include")]
        self.assertEqual(includes, [str((CASES / "blocks.spice").resolve())])

    def test_each_block_gets_its_own_branch(self):
        print("splitting the tiny top level's supply")
        lines, groups = energy_split.split_supplies(self.lines)
        self.assertEqual(groups, ["control", "precharge"])
        resistors = [line.split() for line in lines if line.startswith("Rsplit_")]
        self.assertEqual([words[:3] for words in resistors],
                         [["Rsplit_control", "VDD", "vdd_control"], ["Rsplit_precharge", "VDD", "vdd_precharge"]])
        self.assertEqual({float(words[3]) for words in resistors}, {energy_split.SPLIT_OHMS})

        instances = {line.split()[0]: line.split() for line in lines if line.startswith("X")}
        self.assertIn("vdd_control", instances["Xcontrol"])
        self.assertIn("vdd_precharge", instances["Xprecharge0"])
        self.assertIn("vdd_precharge", instances["Xprecharge1"])
        self.assertNotIn("VDD", instances["Xprecharge1"])
        self.assertEqual(instances["Xsenseamp0"], "Xsenseamp0 BL0 Q VSS senseamp".split())
        self.assertIn("Cload Q VDD 1f", lines)

    def test_probes_join_the_bench_waves(self):
        print("adding the block currents to save and wrdata")
        lines, groups = energy_split.split_supplies(self.lines)
        lines, waves = energy_split.add_probes(lines, groups)
        self.assertEqual(waves, "tiny.txt")
        save = next(line for line in lines if line.startswith("save"))
        self.assertIn("v(xdut.vdd_precharge)", save.split())
        wrdata = next(line for line in lines if line.startswith("wrdata"))
        self.assertEqual(wrdata.split()[-2:], ["isplit_control", "isplit_precharge"])
        self.assertLess(next(i for i, line in enumerate(lines) if line.startswith("let isplit_control")),
                        lines.index(wrdata))
        self.assertTrue(any(line.startswith(".lib") and "mos_tt" in line for line in lines))

    def test_deck_without_wrdata_fails(self):
        print("a deck without a wrdata line")
        lines, groups = energy_split.split_supplies(self.lines)
        with self.assertRaises(MeasureError):
            energy_split.add_probes([line for line in lines if not line.startswith("wrdata")], groups)


class InstanceLines(unittest.TestCase):
    def setUp(self):
        lines, self.groups = energy_split.split_supplies(energy_split.flatten(CASES / "bench.spice", inline_all=True))
        self.lines, self.parts = energy_split.split_instances(lines, self.groups)

    def test_each_line_inside_a_block_gets_its_own_branch(self):
        print("splitting the tiny control by its instances")
        self.assertEqual(self.parts["control"], {"inv": [("xcontrol", "vdd_control")],
                                                 "buf": [("xcontrol", "vdd_control")]})
        start = self.lines.index(next(line for line in self.lines if line.startswith(".subckt control ")))
        body = self.lines[start:self.lines.index(".ends control")]
        self.assertIn("Rsplit_inv VDD vdd_inv 0.001", body)
        self.assertIn("Rsplit_buf VDD vdd_buf 0.001", body)
        self.assertIn("Xinv1 CLK N1 vdd_inv VSS tiny_inv", body)
        self.assertIn("Xbuf N2 PREB vdd_buf VSS tiny_inv wn=1u", body)
        self.assertIn("R1 CLK PREB 1k", body)
        self.assertTrue(any(line.startswith("R2 Y VDD") for line in self.lines), "a leaf subcircuit was rewritten")

    def test_numbered_devices_stay_whole(self):
        print("keeping the numbered precharge whole")
        self.assertEqual(self.parts["precharge"], {})
        self.assertIn("X0 BL PREB VDD VDD tiny_pmos", self.lines)

    def test_probes_sum_each_line(self):
        print("adding the line currents to save and wrdata")
        lines, _ = energy_split.add_probes(self.lines, self.groups, self.parts)
        self.assertIn("let isplit_control__inv = ((v(xdut.vdd_control) - v(xdut.xcontrol.vdd_inv))) / 0.001", lines)
        save = next(line for line in lines if line.startswith("save")).split()
        self.assertIn("v(xdut.xcontrol.vdd_buf)", save)

    def test_largest_lines_in_both_orders(self):
        print("the lines with the most charge, read and write")
        waves = read_waves(CASES / "lines.txt")
        found = energy_split.periods(read_accesses(CASES / "read_first.csv"))
        blocks = {group: {case: energy_split.period_energy(waves, waves[f"isplit_{group}"], *found[case]) * 1e12
                          for case in found} for group in ("control", "precharge")}
        parts = {"control": {"inv": [], "buf": []}, "precharge": {"pull": []}}
        table = energy_split.line_table(waves, found, parts, blocks)
        read = energy_split.largest(table, "read", 2)
        self.assertEqual([name for name, _ in read], ["control.buf", "control.inv"])
        self.assertAlmostEqual(read[0][1][0], 1.65, places=6)
        self.assertAlmostEqual(read[0][1][1], 1.98, places=6)
        write = energy_split.largest(table, "write", 2)
        self.assertEqual([name for name, _ in write], ["precharge.pull", "precharge.rest"])
        self.assertAlmostEqual(write[0][1][1], 0.72, places=6)
        self.assertAlmostEqual(write[1][1][1], 0.48, places=6)
        self.assertNotIn("control.rest", table)

    def test_missing_line_current_fails(self):
        print("a line whose current the waves do not hold")
        waves = read_waves(CASES / "waves.txt")
        found = energy_split.periods(read_accesses(CASES / "read_first.csv"))
        with self.assertRaises(MeasureError):
            energy_split.line_table(waves, found, {"control": {"inv": []}}, {"control": {"read": 0, "write": 0}})

    def test_a_block_that_is_not_defined_fails(self):
        print("a block whose subcircuit the deck does not define")
        lines, groups = energy_split.split_supplies(energy_split.flatten(CASES / "bench.spice"))
        with self.assertRaises(MeasureError):
            energy_split.split_instances(lines, groups)


class BadInputs(unittest.TestCase):
    def test_missing_and_garbled_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            cases = [
                ("a missing deck", CASES / "missing.spice", CASES / "read_first.csv"),
                ("a deck without the macro", CASES / "no_top.spice", CASES / "read_first.csv"),
                ("a missing access table", CASES / "bench.spice", CASES / "missing.csv"),
                ("an access table with no write", CASES / "bench.spice", CASES / "no_write.csv"),
                ("a garbled access table", CASES / "bench.spice", CASES / "garbled_waves.txt"),
            ]
            for name, deck, accesses in cases:
                print(f"split with {name}")
                status, errors = run(str(deck), "--accesses", str(accesses), "--folder", folder)
                self.assertNotEqual(status, 0, name)
                self.assertIn("energy_split:", errors)

    def test_garbled_waves_fail(self):
        print("reading garbled waves")
        with self.assertRaises(MeasureError):
            read_waves(CASES / "garbled_waves.txt")


if __name__ == "__main__":
    unittest.main(verbosity=2)
