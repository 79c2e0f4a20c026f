"""Known answers of the whole-macro measurements."""
import contextlib
import io
import math
import os
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "measure"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402


def run(*argv):
    """Figures printed by the measurement, and its exit status."""
    output = io.StringIO()
    os.environ["SIGNOFF_DIR"] = str(CASES)
    with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
        status = measure.main(list(argv))
    figures = {}
    for line in output.getvalue().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures


class ReadFigures(unittest.TestCase):
    def test_smallest_split_and_worst_access_in_both_orders(self):
        for case in ("read_slow_last", "read_slow_first"):
            print(f"read figures of {case}")
            status, figures = run("read", f"{case}.txt", str(CASES / f"{case}.csv"))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["split_mv"], 80.0, delta=0.5)
            self.assertAlmostEqual(figures["access_ns"], 4.2, delta=0.01)
            self.assertAlmostEqual(figures["tracking_pct"], 80.0, delta=0.5)
            self.assertAlmostEqual(figures["split_nostep_mv"], 100.0, delta=0.5)
            self.assertAlmostEqual(figures["split_minusrow_wl_mv"], 120.0, delta=0.5)
            self.assertEqual(figures["errors"], 0)

    def test_split_at_the_replica_trip_in_both_orders(self):
        for case in ("read_slow_last", "read_slow_first"):
            print(f"split at the replica's falling half-supply crossing in {case}")
            status, figures = run("read", f"{case}.txt", str(CASES / f"{case}.csv"))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["split_trip_mv"], 62.0, delta=0.5)
            self.assertAlmostEqual(figures["split_trip_nostep_mv"], 62.0, delta=0.5)
            self.assertAlmostEqual(figures["split_trip_plusrow_wl_mv"], 56.0, delta=0.5)
            self.assertAlmostEqual(figures["split_trip_minusrow_wl_mv"], 66.0, delta=0.5)
            self.assertAlmostEqual(figures["trip_tracking_pct"], 90.32, delta=0.1)
            self.assertAlmostEqual(figures["trip_to_sae_ps"], 450.0, delta=2)

    def test_replica_level_at_the_wordline_in_both_orders(self):
        for case in ("read_slow_last", "read_slow_first"):
            print(f"replica's droop at the wordline's rise in {case}")
            status, figures = run("read", f"{case}.txt", str(CASES / f"{case}.csv"))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["rbl_droop_mv"], 40.0, delta=0.1)

    def test_a_wordline_saved_for_some_reads_only_fails(self):
        print("the wordline of the second read's word missing")
        status, figures = run("read", "read_one_wordline.txt", str(CASES / "read_one_wordline.csv"))
        self.assertEqual(status, 1)
        self.assertNotIn("rbl_droop_mv", figures)

    def test_a_trip_after_sense_enable_fails(self):
        print("a replica that reaches half supply only after sense enable")
        status, figures = run("read", "read_late_trip.txt", str(CASES / "read_late_trip.csv"))
        self.assertEqual(status, 1)

    def test_wrong_read_gives_negative_split_error_and_no_access(self):
        print("a read with a flipped split and a bit that never toggles")
        status, figures = run("read", "read_wrong.txt", str(CASES / "read_wrong.csv"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["split_mv"], -60.0, delta=0.5)
        self.assertEqual(figures["errors"], 1)
        self.assertNotIn("tracking_pct", figures)
        self.assertTrue(figures["access_ns"] != figures["access_ns"])

    def test_ksel_splits_fall_with_k(self):
        print("KSEL figures, each pair in a different order")
        status, figures = run("ksel", "ksel.txt", str(CASES / "ksel.csv"))
        self.assertEqual(status, 0)
        self.assertEqual((figures["split_k2_mv"], figures["split_k4_mv"], figures["split_k8_mv"], figures["split_k8b_mv"]),
                         (190.0, 140.0, 90.0, 92.0))
        self.assertAlmostEqual(figures["split_fall_mv"], 48.0, delta=0.1)
        self.assertEqual((figures["split_trip_k2_mv"], figures["split_trip_k4_mv"], figures["split_trip_k8_mv"]),
                         (140.0, 75.0, 27.0))
        self.assertAlmostEqual(figures["split_trip_k8b_mv"], 27.6, delta=0.01)
        self.assertAlmostEqual(figures["k8_difference_mv"], 2.0, delta=0.1)
        self.assertAlmostEqual(figures["trip_history_k2_ps"], 100.0, delta=0.5)

    def test_ksel_without_wordlines_fails(self):
        print("KSEL figures from waves that hold no wordline")
        status, figures = run("ksel", "ksel_no_wordline.txt", str(CASES / "ksel.csv"))
        self.assertEqual(status, 1)
        self.assertNotIn("trip_history_k2_ps", figures)


class ArrayFigures(unittest.TestCase):
    def test_smallest_split_at_the_trip_in_both_orders(self):
        for case in ("array_weak_last", "array_weak_first"):
            print(f"array bench figures of {case}")
            status, figures = run("array", f"{case}.txt", str(CASES / f"{case}.csv"))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["split_trip_mv"], 282.0, delta=0.5)
            self.assertAlmostEqual(figures["split_trip_nostep_mv"], 300.0, delta=0.5)
            self.assertAlmostEqual(figures["trip_tracking_pct"], 94.0, delta=0.1)
            self.assertAlmostEqual(figures["replica_ps"], 320.0, delta=1)

    def test_a_bit_read_the_wrong_way_gives_a_negative_split(self):
        print("array bench read with one bit split the wrong way under the step")
        status, figures = run("array", "array_wrong.txt", str(CASES / "array_wrong.csv"))
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["split_trip_mv"], -40.0, delta=0.5)
        self.assertLess(figures["trip_tracking_pct"], 0)


class RowFigures(unittest.TestCase):
    def row(self, case, *extra):
        return run("row", f"{case}.txt", str(CASES / f"{case}.csv"), "--bits", "4", "--ground", "far=far", *extra)

    def test_worst_of_the_critical_row_in_both_orders(self):
        for case in ("row_weak_last", "row_weak_first"):
            print(f"critical-row figures of {case}")
            status, figures = self.row(case)
            self.assertEqual(status, 0)
            self.assertEqual(figures["errors"], 0)
            self.assertAlmostEqual(figures["split_mv"], 240.0, delta=0.5)
            self.assertAlmostEqual(figures["split_trip_mv"], 200.0, delta=0.5)
            self.assertAlmostEqual(figures["trip_to_sae_ps"], 450.0, delta=2)
            self.assertAlmostEqual(figures["wordline_to_data_ns"], 1.4, delta=0.01)
            self.assertAlmostEqual(figures["tracking_pct"], 83.125, delta=0.1)
            self.assertAlmostEqual(figures["trip_tracking_pct"], 95.0, delta=0.1)
            self.assertAlmostEqual(figures["ground_far_mv"], 100.0, delta=0.5)
            self.assertAlmostEqual(figures["split_trip_inverse_minusrow_mv"], 230.0, delta=0.5)
            self.assertAlmostEqual(figures["split_checkerboard_plussub_mv"], 240.0, delta=0.5)

    def test_a_column_read_the_wrong_way_counts_and_splits_negative(self):
        print("critical row with column 0 split and read the wrong way")
        status, figures = self.row("row_wrong")
        self.assertEqual(status, 0)
        self.assertEqual(figures["errors"], 1)
        self.assertAlmostEqual(figures["split_mv"], -64.0, delta=0.5)
        self.assertTrue(math.isnan(figures["wordline_to_data_ns"]))


class OtherFigures(unittest.TestCase):
    def test_energy_of_each_period_in_both_orders(self):
        for case in ("energy_write_first", "energy_read_first"):
            print(f"energy of {case}")
            status, figures = run("energy", f"{case}.txt", str(CASES / f"{case}.csv"))
            self.assertEqual(status, 0)
            self.assertAlmostEqual(figures["write_pj"], 1.2, delta=0.01)
            self.assertAlmostEqual(figures["read_pj"], 0.6, delta=0.01)
            self.assertAlmostEqual(figures["energy_pj"], 0.9, delta=0.01)
            self.assertAlmostEqual(figures["bitline_low_mv"], 450.0, delta=1)

    def test_standby_ignores_the_start_up_current(self):
        print("standby current over the last 10 ns")
        status, figures = run("standby", "standby.txt")
        self.assertEqual(status, 0)
        self.assertAlmostEqual(figures["idd_ua"], 0.5, delta=0.005)

    def test_pattern_counts_wrong_and_undecided_bits_at_sample_times_only(self):
        print("pattern errors: two wrong bits, one between the rails, one glitch between samples")
        status, figures = run("pattern", "pattern.txt", str(CASES / "pattern.csv"))
        self.assertEqual(status, 0)
        self.assertEqual(figures["errors"], 3)


class BadInputs(unittest.TestCase):
    def test_missing_and_garbled_inputs_fail(self):
        for argv in (("pattern", "absent.txt", str(CASES / "pattern.csv")),
                     ("pattern", "garbled.txt", str(CASES / "pattern.csv")),
                     ("pattern", "no_time.txt", str(CASES / "pattern.csv")),
                     ("pattern", "pattern.txt", str(CASES / "not_a_table.csv")),
                     ("pattern", "pattern.txt", str(CASES / "absent.csv")),
                     ("pattern", "pattern.txt"),
                     ("read", "standby.txt", str(CASES / "read_slow_last.csv")),
                     ("energy", "pattern.txt", str(CASES / "energy_read_first.csv")),
                     ("energy", "energy_no_bitlines.txt", str(CASES / "energy_read_first.csv")),
                     ("ksel", "read_slow_last.txt", str(CASES / "read_slow_last.csv")),
                     ("array", "absent.txt", str(CASES / "array_weak_last.csv")),
                     ("array", "garbled.txt", str(CASES / "array_weak_last.csv")),
                     ("array", "array_weak_last.txt", str(CASES / "not_a_table.csv")),
                     ("array", "array_weak_last.txt"),
                     ("array", "array_no_replica.txt", str(CASES / "array_no_replica.csv")),
                     ("array", "array_no_trip.txt", str(CASES / "array_no_trip.csv")),
                     ("array", "array_no_step.txt", str(CASES / "array_no_step.csv")),
                     ("row", "absent.txt", str(CASES / "row_weak_last.csv"), "--bits", "4"),
                     ("row", "garbled.txt", str(CASES / "row_weak_last.csv"), "--bits", "4"),
                     ("row", "row_weak_last.txt", str(CASES / "not_a_table.csv"), "--bits", "4"),
                     ("row", "row_weak_last.txt", "--bits", "4"),
                     ("row", "row_weak_last.txt", str(CASES / "row_weak_last.csv"), "--bits", "5"),
                     ("row", "row_weak_last.txt", str(CASES / "row_weak_last.csv"), "--bits", "4", "--ground", "far"),
                     ("row", "row_weak_last.txt", str(CASES / "row_weak_last.csv"), "--bits", "4", "--ground", "far=absent"),
                     ("row", "read_slow_last.txt", str(CASES / "read_slow_last.csv"), "--bits", "4"),
                     ("row", "row_late_trip.txt", str(CASES / "row_late_trip.csv"), "--bits", "4"),
                     ("row", "row_no_step.txt", str(CASES / "row_no_step.csv"), "--bits", "4")):
            print(f"must fail: {' '.join(argv)}")
            status, figures = run(*argv)
            self.assertEqual(status, 1, argv)


if __name__ == "__main__":
    unittest.main(verbosity=2)
