"""Inputs and known answers of the datasheet plots."""
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "plot"
MEASURE = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import plot_datasheet  # noqa: E402


class CornerFigures(unittest.TestCase):
    def test_figures_of_each_corner_in_corner_order(self):
        print("access and split of three corners, mismatch samples left out")
        runs = plot_datasheet.bench_runs([CASES / "corners"], "read")
        self.assertEqual(sorted(runs), ["fast", "slow", "tt"])
        table = plot_datasheet.corner_figures(runs, ["access_ns", "split_mv"])
        self.assertEqual(list(table), ["tt", "slow", "fast"])
        self.assertEqual(table["slow"], [2.9, 400.0])
        self.assertEqual(table["fast"], [1.1, 600.0])

    def test_one_run_at_a_named_temperature_stands_for_its_corner(self):
        print("a corner found by its one run at a named temperature")
        runs = {"slow_temp-40": pathlib.Path("a"), "tt": pathlib.Path("b")}
        self.assertEqual(plot_datasheet.pick(runs, "slow"), pathlib.Path("a"))
        runs["slow_temp85"] = pathlib.Path("c")
        with self.assertRaises(measure.MeasureError):
            plot_datasheet.pick(runs, "slow")

    def test_labels_drop_a_repeat_of_the_corner_temperature(self):
        print("labels of slow at its own -40 C and at 85 C, in both orders")
        temperatures = plot_datasheet.corner_temperatures()
        self.assertEqual((temperatures["slow"], temperatures["fast"]), (-40, 85))
        for names in (["slow", "slow_temp_-40", "slow_temp_85"], ["slow_temp_85", "slow_temp_-40", "slow"]):
            labels = plot_datasheet.corner_labels(dict.fromkeys(names), temperatures)
            self.assertEqual(labels, {"slow": "slow -40 C", "slow_temp_85": "slow 85 C"})
        labels = plot_datasheet.corner_labels(dict.fromkeys(["slow_temp_-40"]), temperatures)
        self.assertEqual(labels, {"slow_temp_-40": "slow -40 C"})
        print("a run at a corner that the specification does not name")
        with self.assertRaises(measure.MeasureError):
            plot_datasheet.corner_labels(dict.fromkeys(["hot_temp_85"]), temperatures)
        print("limits with no corners")
        with self.assertRaises(measure.MeasureError):
            plot_datasheet.corner_temperatures(CASES / "limits" / "no_corners.toml")

    def test_missing_or_garbled_inputs_fail(self):
        for case in ("garbled", "no_access", "no_log"):
            print(f"read figures of {case}")
            runs = plot_datasheet.bench_runs([CASES / case], "read")
            with self.assertRaises(measure.MeasureError):
                plot_datasheet.corner_figures(runs, ["access_ns", "split_mv"])
        print("a sign-off folder with no run of the bench")
        with self.assertRaises(measure.MeasureError):
            plot_datasheet.bench_runs([CASES / "corners"], "ksel")


class ReadTrace(unittest.TestCase):
    def setUp(self):
        self.waves = measure.read_waves(MEASURE / "read_slow_last.txt")
        self.accesses = measure.read_accesses(MEASURE / "read_slow_last.csv")

    def test_events_and_split_of_a_stepped_read(self):
        print("trip, SAE and the split trace of the read under +row")
        access, clock, trip, sense = plot_datasheet.read_events(self.waves, self.accesses, "+row_wl")
        self.assertEqual(access["expected"], "ff00")
        self.assertTrue(clock < trip < sense)
        word = int(access["expected"], 16)
        times, split = plot_datasheet.split_trace(self.waves, word, clock, sense)
        self.assertAlmostEqual(times[-1], sense)
        self.assertAlmostEqual(split[-1] * 1e3, 80.0, delta=0.5)
        self.assertAlmostEqual(measure.split_at(self.waves, word, trip) * 1e3, 56.0, delta=0.5)

    def test_the_other_data_value_gives_a_negative_split(self):
        print("the split trace against the inverse word")
        access, clock, trip, sense = plot_datasheet.read_events(self.waves, self.accesses, "+row_wl")
        times, split = plot_datasheet.split_trace(self.waves, 0x00ff, clock, sense)
        self.assertLess(split[-1], 0)

    def test_a_read_that_is_not_in_the_table_fails(self):
        print("a read case that the table does not hold")
        with self.assertRaises(measure.MeasureError):
            plot_datasheet.read_events(self.waves, self.accesses, "k2_checkerboard")


class Plots(unittest.TestCase):
    def test_split_plot_of_the_ksel_case(self):
        print("split plot written from the KSEL case")
        pyplot = plot_datasheet.pyplot()
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "ksel_split.png"
            plot_datasheet.plot_ksel(pyplot, MEASURE, MEASURE / "ksel.csv", path)
            self.assertGreater(path.stat().st_size, 5000)

    def test_read_plot_needs_the_wordline(self):
        print("read plot from waveforms without a wordline")
        pyplot = plot_datasheet.pyplot()
        with tempfile.TemporaryDirectory() as name:
            folder = pathlib.Path(name)
            (folder / "track.txt").write_text((MEASURE / "read_slow_last.txt").read_text())
            with self.assertRaises(measure.MeasureError):
                plot_datasheet.plot_read(pyplot, folder, MEASURE / "read_slow_last.csv", folder / "read.png")


if __name__ == "__main__":
    unittest.main()
