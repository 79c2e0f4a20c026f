"""Figures of the March C- testbench from its logs."""
import contextlib
import io
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "bist"
sys.path.insert(0, str(ROOT / "scripts"))

import bist  # noqa: E402
from bist import BenchError, parse_log  # noqa: E402


def log(name):
    return (CASES / name).read_text()


class Logs(unittest.TestCase):
    def test_clean_run(self):
        print("clean March C- log")
        self.assertEqual(parse_log(log("march_clean.log"), "march", ("failures",)), {"failures": 0})

    def test_counted_failures(self):
        print("March C- log with three failed checks")
        self.assertEqual(parse_log(log("march_failures.log"), "march", ("failures",)), {"failures": 3})

    def test_reset_figures_stay_apart(self):
        print("reset log with unknowns and failures")
        found = parse_log(log("reset_unknowns.log"), "reset", ("failures", "reset_unknowns"))
        self.assertEqual(found, {"failures": 2, "reset_unknowns": 19})

    def test_unfinished_run_fails(self):
        print("log of a run that stopped early")
        with self.assertRaisesRegex(BenchError, "did not finish"):
            parse_log(log("march_unfinished.log"), "march", ("failures",))

    def test_garbled_count_fails(self):
        print("log with a count that is not a number")
        with self.assertRaises(BenchError):
            parse_log(log("march_garbled.log"), "march", ("failures",))

    def test_other_test_fails(self):
        print("reset figures asked of a March C- log")
        with self.assertRaises(BenchError):
            parse_log(log("march_clean.log"), "reset", ("failures", "reset_unknowns"))


class Command(unittest.TestCase):
    def test_missing_model_fails(self):
        print("testbench around a macro model that does not exist")
        with tempfile.TemporaryDirectory() as work, contextlib.redirect_stdout(io.StringIO()), \
                contextlib.redirect_stderr(io.StringIO()):
            status = bist.main(["--macro", "tests/cases/bist/none.sv", "--work", work])
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
