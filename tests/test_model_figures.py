"""Known answers of the model testbench's measurements."""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import measure  # noqa: E402
import model_bench  # noqa: E402
import model_figures  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD, NS = 1.2, 1e-9


def waves(name):
    return measure.read_waves(CASES / name)


class Loads(unittest.TestCase):
    def test_capacitance_of_a_dip(self):
        print("capacitance of a 0.2 V dip with 5 uA for 1 ns")
        farads = model_figures.capacitance(waves("load.txt"), "bl0", "i(vbl0)", 1.5 * NS, 3.5 * NS)
        self.assertAlmostEqual(farads * 1e15, 25.0, delta=0.1)

    def test_capacitance_with_the_wrong_current_sign_fails(self):
        print("capacitance from a current that charges the node while it falls")
        data = waves("load.txt")
        data["i(vbl0)"] = -data["i(vbl0)"]
        with self.assertRaises(MeasureError):
            model_figures.capacitance(data, "bl0", "i(vbl0)", 1.5 * NS, 3.5 * NS)

    def test_capacitance_without_a_swing_fails(self):
        print("capacitance over a window where the node stands still")
        with self.assertRaises(MeasureError):
            model_figures.capacitance(waves("load.txt"), "bl0", "i(vbl0)", 4 * NS, 6 * NS)

    def test_current_delivered_by_a_source(self):
        print("cell current at 5 ns, 50 uA out of the source")
        self.assertAlmostEqual(model_figures.current_at(waves("load.txt"), "i(vcell)", 5 * NS) * 1e6, 50.0, delta=0.01)


class Path(unittest.TestCase):
    def test_wordline_replica_and_detector_delays(self):
        print("clock to wordline 0.8 ns, wordline to trip 0.3 ns, trip to SAE 0.2 ns")
        data = waves("path.txt")
        self.assertAlmostEqual(model_figures.delay(data, "clk", 0.6, True, "wl15", 0.6, True, 0, 5 * NS) / NS, 0.8,
                               delta=1e-4)
        self.assertAlmostEqual(model_figures.delay(data, "wl15", 0.6, True, "rbl", 0.6, False, 0, 5 * NS) / NS, 0.3,
                               delta=1e-4)
        self.assertAlmostEqual(model_figures.delay(data, "rbl", 0.6, False, "sae", 0.6, True, 0, 5 * NS) / NS, 0.2,
                               delta=1e-4)

    def test_swapped_edge_is_not_taken(self):
        print("the falling clock edge at 4 ns is not the rising one")
        data = waves("path.txt")
        with self.assertRaises(MeasureError):
            model_figures.delay(data, "clk", 0.6, False, "wl15", 0.6, True, 0, 5 * NS)

    def test_missing_node_fails(self):
        print("a delay to a node that was not saved")
        with self.assertRaises(MeasureError):
            model_figures.delay(waves("path.txt"), "clk", 0.6, True, "wl0", 0.6, True, 0, 5 * NS)

    def test_detector_trip(self):
        print("detector trip at 0.55 V on a slow fall")
        self.assertAlmostEqual(model_figures.trip_point(waves("trip.txt"), "rbl", "det", 0.6, 0), 0.55, delta=1e-3)


class Access(unittest.TestCase):
    READS = [(1 * NS, 6 * NS, 0xAAAA), (6 * NS, 10 * NS, 0x5555)]

    def test_last_bit_sets_each_access(self):
        print("access 1.5 ns to Q7 in the first read and 1.9 ns to Q2 in the second")
        times = model_figures.access_times(waves("reads.txt"), self.READS, 0x5555, VDD)
        self.assertAlmostEqual(times[0] / NS, 1.5, delta=1e-4)
        self.assertAlmostEqual(times[1] / NS, 1.9, delta=1e-4)

    def test_read_that_toggles_nothing_fails(self):
        print("a read of the word that Q already holds")
        with self.assertRaises(MeasureError):
            model_figures.access_times(waves("reads.txt"), self.READS[:1], 0xAAAA, VDD)

    def test_wrong_polarity_fails(self):
        print("a read whose Q moves the other way")
        with self.assertRaises(MeasureError):
            model_figures.access_times(waves("reads.txt"), [(1 * NS, 6 * NS, 0x5555)], 0xAAAA, VDD)

    def test_garbled_and_missing_waves_fail(self):
        print("a wave file with nan, and one that is not there")
        for name in ("garbled.txt", "absent.txt"):
            with self.assertRaises(MeasureError):
                waves(name)


class Figures(unittest.TestCase):
    def test_sensitivity_slope_and_curve(self):
        print("45 and 56 uA around 50 uA at 0.1 V steps: slope -1.1 /V, curve 1.0 /V2")
        slope, curve = model_figures.sensitivity(50e-6, 45e-6, 56e-6, 0.1)
        self.assertAlmostEqual(slope, -1.1, delta=1e-9)
        self.assertAlmostEqual(curve, 1.0, delta=1e-9)

    def test_sensitivity_of_a_dead_current_fails(self):
        print("a sensitivity around no current")
        with self.assertRaises(MeasureError):
            model_figures.sensitivity(0.0, 45e-6, 56e-6, 0.1)

    def test_strength(self):
        print("four cells of 50 uA against one")
        self.assertAlmostEqual(model_figures.strength(200e-6, 50e-6), 4.0)
        with self.assertRaises(MeasureError):
            model_figures.strength(200e-6, 0.0)

    def test_error_in_both_directions(self):
        print("model 10 % fast and 10 % slow against 2 ns")
        self.assertAlmostEqual(model_figures.error_pct(1.8e-9, 2e-9), 10.0)
        self.assertAlmostEqual(model_figures.error_pct(2.2e-9, 2e-9), 10.0)

    def test_printed_figures(self):
        print("figures of the Icarus testbench, then one missing and one garbled")
        text = "far: word 15 access 1.7 ns\nmodel_access_ns = 1.776\nmodel_errors = 0\n"
        found = model_figures.read_figures(text, ["model_access_ns", "model_errors"])
        self.assertEqual(found, {"model_access_ns": 1.776, "model_errors": 0.0})
        with self.assertRaises(MeasureError):
            model_figures.read_figures(text, ["model_access_ns", "model_split_sae_mv"])
        with self.assertRaises(MeasureError):
            model_figures.read_figures("model_access_ns = x1.7\n", ["model_access_ns"])


class Decks(unittest.TestCase):
    def test_block_decks_place_their_blocks_on_ground(self):
        print("block decks: every instance found, VSS mapped to ground, replica line low through the ramp")
        texts = [model_bench.cells_deck("header.spice", "cells.spice", VDD),
                 model_bench.loads_deck("header.spice", "cells.spice", VDD),
                 model_bench.replica_deck("header.spice", "cells.spice", VDD),
                 model_bench.periphery_deck("header.spice", "cells.spice", VDD, 0.8e-9, 2e9, 4e9),
                 model_bench.read_deck("header.spice", "cells.spice")[0]]
        for text in texts:
            self.assertIn('.include "cells.spice"', text)
        for text in texts[:4]:
            self.assertFalse([line for line in text.splitlines() if line.startswith("X") and " VSS " in f"{line} "])
        self.assertIn("Xarray", texts[2])
        self.assertIn("Xkdecode", texts[2])
        self.assertIn("Vrbl RBL 0 pwl(0.0000n 0 5.0000n 0 5.5000n {vdd}", texts[1])
        self.assertNotIn("Vrbl", texts[2])

    def test_unknown_instance_fails(self):
        print("a block deck asking for an instance that the macro lacks")
        with self.assertRaises(MeasureError):
            model_bench.instances(["Xnothing"])


class Model(unittest.TestCase):
    def test_model_testbench_passes_its_checks(self):
        print("model testbench in Icarus with its default parameters")
        import subprocess
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            binary = pathlib.Path(folder) / "bench.vvp"
            subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in model_bench.MODEL_FILES],
                           check=True)
            output = subprocess.run(["vvp", "-n", str(binary)], capture_output=True, text=True, check=True).stdout
        found = model_figures.read_figures(output, ["model_access_ns", "model_errors"])
        self.assertEqual(found["model_errors"], 0)
        self.assertAlmostEqual(found["model_access_ns"], 0.83 + 0.0833 + 0.2 + 0.7, delta=0.001)


if __name__ == "__main__":
    unittest.main()
