"""The side-by-side pattern runner, with a stand-in simulator."""
import contextlib
import io
import os
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "pattern"
LOW = ("pattern_low_a", "pattern_low_b", "pattern_low_c", "pattern_low_d")
sys.path.insert(0, str(ROOT / "scripts"))

import pattern  # noqa: E402


class Runner(unittest.TestCase):
    def run_parts(self, *parts, fake="", environment=True, header=".param vdd=1.2\n"):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        saved = dict(os.environ)
        self.addCleanup(lambda: (os.environ.clear(), os.environ.update(saved)))
        os.environ["PATH"] = f"{CASES}{os.pathsep}{os.environ['PATH']}"
        os.environ["FAKE_NGSPICE"] = fake
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            os.environ.pop(name, None)
        if environment:
            os.environ.update(SIGNOFF_DIR=folder.name, SIGNOFF_HEADER=os.path.join(folder.name, "header.spice"),
                              SIGNOFF_NETLIST=os.path.join(folder.name, "cells.spice"))
            pathlib.Path(folder.name, "header.spice").write_text(f"* corner\n.temp 27\n{header}")
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = pattern.main(list(parts))
        return status, output.getvalue(), pathlib.Path(folder.name)

    def test_errors_of_both_halves_add_up(self):
        print("two wrong bits in the first half and one in the second")
        status, text, folder = self.run_parts("pattern_a", "pattern_b")
        self.assertEqual(status, 0)
        self.assertIn("errors = 3", text.splitlines())
        self.assertIn("pattern_a: 2 errors", text)
        self.assertIn("pattern_b: 1 errors", text)

    def test_each_deck_reads_the_sign_off_models_and_cells_first(self):
        print("the deck of a half includes the header and the netlist, and no default supply")
        status, text, folder = self.run_parts("pattern_a", "pattern_b")
        deck = (folder / "pattern_a" / "run.sp").read_text().splitlines()
        self.assertEqual(status, 0)
        self.assertTrue(deck[1].endswith('header.spice"') and deck[2].endswith('cells.spice"'))
        self.assertFalse(any(line.lower().startswith(".param vdd") for line in deck))
        self.assertFalse(any(line.lower().startswith(".include ../") for line in deck))

    def test_low_supply_runs_the_low_supply_quarters(self):
        print("at 0.96 V the runner takes the low-supply quarters, with one wrong bit")
        status, text, folder = self.run_parts("pattern_a", "pattern_b", "--low", *LOW,
                                              header=".param vdd=0.96\n")
        self.assertEqual(status, 0)
        self.assertIn("errors = 1", text.splitlines())
        self.assertTrue((folder / "pattern_low_a" / "run.sp").exists())
        self.assertFalse((folder / "pattern_a").exists())

    def test_slow_corner_supply_runs_the_main_halves(self):
        print("at 1.08 V the runner keeps the main halves")
        status, text, folder = self.run_parts("pattern_a", "pattern_b", "--low", *LOW,
                                              header=".param vdd=1.08\n")
        self.assertEqual(status, 0)
        self.assertIn("errors = 3", text.splitlines())
        self.assertFalse((folder / "pattern_low_a").exists())

    def test_a_part_left_out_fails(self):
        for parts, supply in ((("pattern_a",), "1.2"), (("pattern_b", "pattern_a"), "1.2"),
                              (("pattern_a", "pattern_b", "--low", *LOW[:2]), "0.96")):
            print(f"parts {' '.join(parts)} at {supply} V, which do not hold the whole pattern in order")
            status, text, folder = self.run_parts(*parts, header=f".param vdd={supply}\n")
            self.assertEqual(status, 1)
            self.assertNotIn("errors =", text)
            self.assertFalse((folder / parts[0] / "run.sp").exists())

    def test_header_without_one_supply_fails(self):
        for header in ("", ".param vdd=1.2\n.param vdd=0.96\n", ".param vdd=low\n"):
            print(f"a header reading {header.strip()!r}")
            status, text, folder = self.run_parts("pattern_a", "--low", "pattern_low_a", header=header)
            self.assertEqual(status, 1)
            self.assertNotIn("errors =", text)

    def test_an_aborted_simulation_fails(self):
        print("a half whose simulation aborts")
        status, text, folder = self.run_parts("pattern_a", "pattern_b", fake="abort")
        self.assertEqual(status, 1)
        self.assertNotIn("errors =", text)

    def test_missing_sign_off_environment_fails(self):
        print("run outside signoff")
        status, text, folder = self.run_parts("pattern_a", environment=False)
        self.assertEqual(status, 1)


if __name__ == "__main__":
    unittest.main(verbosity=2)
