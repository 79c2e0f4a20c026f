"""Figures of the engine's flow from its timing report and routing metrics."""
import contextlib
import io
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "scripts"))

import flow  # noqa: E402
from flow import FlowError, parse_figure, parse_slacks, route_violations  # noqa: E402


def report(name):
    return (CASES / name).read_text()


class Slacks(unittest.TestCase):
    def test_worst_corner_in_both_orders(self):
        print("worst setup and hold slack, slow corner worst and fast corner worst")
        for name in ("slow_worst.txt", "fast_worst.txt"):
            worst, each = parse_slacks(report(name))
            self.assertEqual(worst, {"setup": -0.25, "hold": 0.12}, name)
            self.assertEqual(len(each), 4)

    def test_known_corner_values(self):
        print("each corner's slack keeps its sign and corner")
        _, each = parse_slacks(report("slow_worst.txt"))
        self.assertEqual(each["slow", "setup"], -0.25)
        self.assertEqual(each["fast", "setup"], 0.5)
        self.assertEqual(each["slow", "hold"], 0.3)

    def test_missing_corner_fails(self):
        print("a corner with no hold slack")
        with self.assertRaisesRegex(FlowError, "fast hold"):
            parse_slacks(report("no_fast_hold.txt"))

    def test_garbled_slack_fails(self):
        print("a slack that is not a number")
        with self.assertRaisesRegex(FlowError, "not a number"):
            parse_slacks(report("garbled.txt"))

    def test_repeated_slack_fails(self):
        print("a slack printed twice")
        with self.assertRaisesRegex(FlowError, "twice"):
            parse_slacks(report("twice.txt"))

    def test_empty_report_fails(self):
        print("an empty report")
        with self.assertRaises(FlowError):
            parse_slacks("")


class Size(unittest.TestCase):
    def test_known_size(self):
        print("cell count and area")
        self.assertEqual(parse_figure(report("slow_worst.txt"), "cells"), 253)
        self.assertEqual(parse_figure(report("slow_worst.txt"), "area_um2"), 3581.6)

    def test_missing_size_fails(self):
        print("a report with no area")
        with self.assertRaises(FlowError):
            parse_figure("cells = 253\n", "area_um2")


class Violations(unittest.TestCase):
    def test_known_count(self):
        print("final count of routing violations, not an iteration's")
        self.assertEqual(route_violations(CASES / "route_three.json"), 3)

    def test_missing_count_fails(self):
        print("metrics without the final count")
        with self.assertRaises(FlowError):
            route_violations(CASES / "route_no_count.json")

    def test_cut_metrics_fail(self):
        print("metrics cut short")
        with self.assertRaises(FlowError):
            route_violations(CASES / "route_cut.json")

    def test_missing_file_fails(self):
        print("no metrics file")
        with self.assertRaises(FlowError):
            route_violations(CASES / "none.json")


class Command(unittest.TestCase):
    def test_flow_that_cannot_run_fails(self):
        print("flow with no ORFS installation")
        with tempfile.TemporaryDirectory() as work, mock.patch.dict(os.environ, {"FLOW_HOME": work + "/none"}), \
                contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            status = flow.main(["--work", work + "/flow"])
        self.assertNotEqual(status, 0)


if __name__ == "__main__":
    unittest.main()
