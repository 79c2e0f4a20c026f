"""Known answers of the model testbench's measurements."""
import math
import pathlib
import re
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT / "scripts"))

import numpy  # noqa: E402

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
            model_figures.capacitance(waves("load.txt"), "bl0", "i(vbl0)", 4 * NS, 5.9 * NS)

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


class Discharge(unittest.TestCase):
    def test_lag_of_a_current_that_starts_at_half_supply(self):
        print("wordline ramp of 0.2 ns, current from half supply to full at the top: lag 50 ps")
        lag = model_figures.discharge_lag(waves("wordline.txt"), "wl15", 0.6, [0, 0.6, VDD], [0, 0, 1], 2 * NS)
        self.assertAlmostEqual(lag / 1e-12, 50.0, delta=0.5)

    def test_lag_of_a_current_linear_in_the_wordline(self):
        print("current linear in the wordline from 0 V: no lag")
        lag = model_figures.discharge_lag(waves("wordline.txt"), "wl15", 0.6, [0, VDD], [0, 1], 2 * NS)
        self.assertAlmostEqual(lag / 1e-12, 0.0, delta=0.5)

    def test_lag_with_the_wordline_nearly_up(self):
        print("a ramp sampled every 10 ps: 49.3 ps with the cell at 88 % of its current, and 50 % fails")
        lag = model_figures.discharge_lag(waves("wordline_fine.txt"), "wl15", 0.6, [0, 0.6, VDD], [0, 0, 1], 1.188 * NS)
        self.assertAlmostEqual(lag / 1e-12, 49.28, delta=0.3)
        with self.assertRaises(MeasureError):
            model_figures.discharge_lag(waves("wordline_fine.txt"), "wl15", 0.6, [0, 0.6, VDD], [0, 0, 1], 1.15 * NS)

    def test_lag_before_the_wordline_is_up_fails(self):
        print("a lag taken while the wordline is still rising, a missing wordline and a falling table")
        with self.assertRaises(MeasureError):
            model_figures.discharge_lag(waves("wordline.txt"), "wl15", 0.6, [0, 0.6, VDD], [0, 0, 1], 1.15 * NS)
        with self.assertRaises(MeasureError):
            model_figures.discharge_lag(waves("wordline.txt"), "wl0", 0.6, [0, 0.6, VDD], [0, 0, 1], 2 * NS)
        with self.assertRaises(MeasureError):
            model_figures.discharge_lag(waves("wordline.txt"), "wl15", 0.6, [VDD, 0.6, 0], [1, 0, 0], 2 * NS)

    def test_current_table_of_a_slow_ramp(self):
        print("cell current half of 50 uA at 0.8 V and full at VDD on a slow ramp")
        volts, ratios = model_figures.current_table(waves("ramp.txt"), "wlramp", "i(vblramp)", 50e-6, 1 * NS,
                                                    11 * NS)
        self.assertAlmostEqual(float(numpy.interp(0.8, volts, ratios)), 0.5, delta=1e-6)
        self.assertAlmostEqual(float(ratios[-1]), 1.0, delta=1e-6)
        with self.assertRaises(MeasureError):
            model_figures.current_table(waves("ramp.txt"), "wl15", "i(vblramp)", 50e-6, 1 * NS, 11 * NS)

    def test_droop(self):
        print("50 uA at VDD and 45 uA with the bitline 0.5 V down: 0.2 /V, and the swapped pair fails")
        self.assertAlmostEqual(model_figures.droop(50e-6, 45e-6, 0.5), 0.2)
        with self.assertRaises(MeasureError):
            model_figures.droop(45e-6, 50e-6, 0.5)
        with self.assertRaises(MeasureError):
            model_figures.droop(50e-6, 0.0, 0.5)


class Write(unittest.TestCase):
    def test_write_ends_with_the_later_node(self):
        print("q at 90 % of its swing at 1.9 ns, qb at 1.45 ns, taken in both orders")
        data = waves("cell.txt")
        for nodes in (("q", "qb"), ("qb", "q")):
            end = model_figures.write_end(data, *nodes, VDD, 0.9, 0.5 * NS, 4 * NS)
            self.assertAlmostEqual(end / NS, 1.9, delta=1e-4)

    def test_write_that_does_not_flip_fails(self):
        print("a node that stays low, two nodes moving the same way, and a 40 % criterion")
        data = waves("cell.txt")
        with self.assertRaises(MeasureError):
            model_figures.write_end(data, "q", "flat", VDD, 0.9, 0.5 * NS, 4 * NS)
        with self.assertRaises(MeasureError):
            model_figures.write_end(data, "q", "q", VDD, 0.9, 0.5 * NS, 4 * NS)
        with self.assertRaises(MeasureError):
            model_figures.write_end(data, "q", "qb", VDD, 0.4, 0.5 * NS, 4 * NS)


class Ready(unittest.TestCase):
    BL0 = 3 + 1.2 * 1.15 / 1.16

    def test_each_line_settles_above_the_margin(self):
        print("BL0 back above 1.15 V at 4.19 ns, BLB0 at 3.0 ns, RBL after its second dip at 4.3 ns, ARM at 4.5 ns, up to 5.9 ns")
        data = waves("restore.txt")
        for node, expected in (("bl0", self.BL0), ("blb0", 3.0), ("rbl", 4.3)):
            self.assertAlmostEqual(model_figures.settled_above(data, node, VDD - 0.05, 1.5 * NS, 5.9 * NS) / NS,
                                   expected, delta=1e-4)
        self.assertAlmostEqual(model_figures.settled_above(data, "xcontrol.arm", VDD / 2, 1.5 * NS, 5.9 * NS) / NS,
                               4.5, delta=1e-4)

    def test_ready_takes_the_latest_line_in_either_order(self):
        print("the latest of the lines, listed in both orders")
        data = waves("restore.txt")
        for nodes, expected in ((["bl0", "blb0", "rbl"], 4.3), (["rbl", "blb0", "bl0"], 4.3),
                                (["bl0", "blb0"], self.BL0), (["blb0", "bl0"], self.BL0)):
            self.assertAlmostEqual(model_figures.ready_time(data, nodes, VDD, 0.05, 1.5 * NS, 5.9 * NS) / NS, expected,
                                   delta=1e-4)

    def test_line_never_below_is_ready_at_once(self):
        print("a line that stays high from 3.3 ns is ready at the start of the window")
        self.assertEqual(model_figures.settled_above(waves("restore.txt"), "blb0", VDD - 0.05, 3.3 * NS, 5.9 * NS),
                         3.3 * NS)

    def test_line_still_low_fails(self):
        print("a line still low at the end of the window, a missing line and no lines")
        data = waves("restore.txt")
        with self.assertRaises(MeasureError):
            model_figures.ready_time(data, ["bl0"], VDD, 0.05, 1.5 * NS, 3.5 * NS)
        with self.assertRaises(MeasureError):
            model_figures.ready_time(data, ["bl1"], VDD, 0.05, 1.5 * NS, 5.9 * NS)
        with self.assertRaises(MeasureError):
            model_figures.ready_time(data, [], VDD, 0.05, 1.5 * NS, 5.9 * NS)


class Sense(unittest.TestCase):
    def test_decisions(self):
        print("OUT high, OUT low and no decision at 2 ns")
        data = waves("sense.txt")
        self.assertEqual([model_figures.decision(data, f"out{i}", f"outb{i}", VDD, 2 * NS) for i in range(3)],
                         [1, 0, None])
        with self.assertRaises(MeasureError):
            model_figures.decision(data, "out3", "outb3", VDD, 2 * NS)
        with self.assertRaises(MeasureError):
            model_figures.decision(data, "out0", "outb0", VDD, 3 * NS)

    def test_smallest_split_is_the_worse_polarity(self):
        print("2 mV resolves for BL high and 4 mV for BLB high, given in both orders: 4 mV")
        outcomes = {1e-3: None, 2e-3: 1, 4e-3: 1, -1e-3: 0, -2e-3: None, -4e-3: 0}
        self.assertAlmostEqual(model_figures.smallest_split(outcomes), 4e-3)
        mirrored = {-split: 1 - value if value is not None else None for split, value in outcomes.items()}
        self.assertAlmostEqual(model_figures.smallest_split(mirrored), 4e-3)

    def test_wrong_decision_counts_against_the_split(self):
        print("a wrong decision at 2 mV moves the figure to 4 mV")
        self.assertAlmostEqual(model_figures.smallest_split({1e-3: 1, 2e-3: 0, 4e-3: 1, -1e-3: 0, -4e-3: 0}), 4e-3)

    def test_unresolved_largest_split_fails(self):
        print("the largest split resolving the wrong way, and one split of a polarity only")
        with self.assertRaises(MeasureError):
            model_figures.smallest_split({1e-3: 1, 4e-3: 0, -1e-3: 0, -4e-3: 0})
        with self.assertRaises(MeasureError):
            model_figures.smallest_split({4e-3: 1, -1e-3: 0, -4e-3: 0})


class Decks(unittest.TestCase):
    def test_block_decks_place_their_blocks_on_ground(self):
        print("block decks: every instance found, VSS mapped to ground, replica line low through the ramp")
        texts = [model_bench.cells_deck("header.spice", "cells.spice", VDD),
                 model_bench.loads_deck("header.spice", "cells.spice", VDD, 0.6),
                 model_bench.replica_deck("header.spice", "cells.spice", VDD),
                 model_bench.periphery_deck("header.spice", "cells.spice", VDD, 0.8e-9, 2e9, 4e9),
                 model_bench.write_deck("header.spice", "cells.spice", VDD),
                 model_bench.sense_deck("header.spice", "cells.spice", VDD, 25e-15, 0.6e-9),
                 model_bench.read_deck("header.spice", "cells.spice")[0]]
        for text in texts:
            self.assertIn('.include "cells.spice"', text)
        for text in texts[:6]:
            self.assertFalse([line for line in text.splitlines() if line.startswith("X") and " VSS " in f"{line} "])
        self.assertIn("Xarray", texts[2])
        self.assertIn("Xkdecode", texts[2])
        self.assertIn("Vrbl RBL 0 pwl(0.0000n 0 5.0000n 0 5.5000n {vdd} 8.6000n {vdd} 9.1000n 0.6000", texts[1])
        self.assertIn("Xprecharge_replica RBL RBLDUMMY PREBOFF VDD precharge", texts[1])
        self.assertIn("Xselect5_12 LINE5_12 WL GRID12 0 sg13_lv_nmos", texts[0])
        self.assertIn("Vline5_12 LINE5_12 0 1.400", texts[0])
        self.assertIn("Vgrid12 GRID12 0 0.600", texts[0])
        self.assertIn("Xrowselect10 REPLICA10 WLRAMP RS10 0 sg13_lv_nmos", texts[0])
        self.assertNotIn("Vrbl", texts[2])
        self.assertNotIn("Vbl0 ", texts[4])
        self.assertIn("Vblb15 BLB15 0", texts[4])
        self.assertIn("Vclk CLKIN 0 pwl(0.0000n 0 9.9750n 0 10.0250n {vdd} 10.9750n {vdd} 11.0250n 0)", texts[4])
        self.assertEqual(texts[5].count(" senseamp\n"), 2 * len(model_bench.SPLITS))

    def test_short_reads_at_the_other_codes(self):
        print("whole-macro read at KSEL = 01: KSEL0 high, KSEL1 low, one read that stops 3 ns after its clock")
        text, reads = model_bench.read_deck("header.spice", "cells.spice", "01")
        self.assertIn("Vksel0 KSEL0IN 0 pwl(0.0000n {vdd})", text)
        self.assertIn("Vksel1 KSEL1IN 0 pwl(0.0000n 0)", text)
        self.assertIn("tran 0.1n 13.000n 0 0.05n uic", text)
        self.assertIn("wrdata read01.txt", text)
        self.assertEqual(len(reads), 1)
        text, reads = model_bench.read_deck("header.spice", "cells.spice", "10")
        self.assertIn("Vksel0 KSEL0IN 0 pwl(0.0000n 0)", text)
        self.assertIn("Vksel1 KSEL1IN 0 pwl(0.0000n {vdd})", text)

    def test_unknown_instance_fails(self):
        print("a block deck asking for an instance that the macro lacks")
        with self.assertRaises(MeasureError):
            model_bench.instances(["Xnothing"])

    def test_rename_of_a_missing_node_fails(self):
        print("a block deck renaming a node that the instance does not have")
        with self.assertRaises(MeasureError):
            model_bench.instances(["Xprecharge_replica"], {"Xprecharge_replica": {"PREBX": "PREBOFF"}})
        line = model_bench.instances(["Xprecharge_replica"], {"Xprecharge_replica": {"PREBR": "PREBOFF"}})[0]
        self.assertEqual(line, "Xprecharge_replica RBL RBLDUMMY PREBOFF VDD precharge")


class Model(unittest.TestCase):
    # Tables with a known replica: 100 uA/V in the tracking cell, and a select passing 120 uA less
    # 200 uA/V of strap whatever RBL is. The strap settles at 120 / (100 k + 200) V, so k = 2, 4
    # and 8 sink 60, 80 and 96 uA, and 24 fF fall from 1.2 V to 0.6 V in 240, 180 and 150 ps.
    # The cell and the delays are given too, since the model's defaults are characterised figures.
    TRACK = ",".join(f"{100e-6 * 0.05 * index:.6e}" for index in range(13))
    SELECT = ",".join(f"{120e-6 - 200e-6 * 0.05 * index:.6e}" for _ in range(6) for index in range(13))
    KNOWN = [f"+TRACK_TABLE={TRACK}", f"+SELECT_TABLE={SELECT}", "+C_RBL=24e-15", "+RBL_DROP=0", "+TRIP_RATIO=0.5",
             "+K00=4", "+K01=2", "+K10=8", "+K11=8", "+T_DET=0.2e-9", "+DET_VOLTS=0",
             "+I_CELL=54e-6", "+C_BL=25e-15", "+T_WL=0.83e-9", "+T_OUT=0.7e-9", "+T_CELL_LAG=0", "+CELL_DROOP=0"]
    KNOWN += [f"+T_REP_LAG{code}=0" for code in ("00", "01", "10", "11")]

    def known(self, *plusargs):
        """The known tables and figures, with any named again in plusargs taken from there."""
        given = {plusarg.split("=")[0] for plusarg in plusargs}
        return [plusarg for plusarg in self.KNOWN if plusarg.split("=")[0] not in given] + list(plusargs)

    def run_bench(self, *plusargs, check=True):
        import subprocess
        import tempfile
        with tempfile.TemporaryDirectory() as folder:
            binary = pathlib.Path(folder) / "bench.vvp"
            subprocess.run(["iverilog", "-g2012", "-o", str(binary)] + [str(ROOT / name) for name in model_bench.MODEL_FILES],
                           check=True)
            return subprocess.run(["vvp", "-n", str(binary)] + list(plusargs), capture_output=True, text=True,
                                  check=check)

    def run_model(self, *plusargs):
        output = self.run_bench(*self.known(*plusargs)).stdout
        return model_figures.read_figures(output, ["model_access_ns", "model_split_trip_mv", "model_split_sae_mv",
                                                   "model_errors", "model_split_trip_k2_mv", "model_split_trip_k8_mv"])

    def replica_ps(self, output, label):
        match = re.search(rf"^{label}: .*replica ([0-9.]+) ps", output, re.MULTILINE)
        self.assertIsNotNone(match, f"no {label} read in the output")
        return float(match[1])

    def test_model_testbench_passes_its_checks(self):
        print("model testbench in Icarus with its default parameters")
        found = model_figures.read_figures(self.run_bench().stdout, ["model_access_ns", "model_errors"])
        self.assertEqual(found["model_errors"], 0)
        self.assertGreater(found["model_access_ns"], 0.83 + 0.15 + 0.7)
        self.assertLess(found["model_access_ns"], 0.83 + 0.15 + 0.7 + 0.5)

    def test_replica_through_the_select_at_each_code(self):
        print("replica of 240, 180 and 150 ps at k = 2, 4 and 8, and 30 ps more trip to SAE at 0.1 V over 3.33 V/ns")
        output = self.run_bench(*self.KNOWN).stdout
        self.assertAlmostEqual(self.replica_ps(output, "k2"), 240.0, delta=0.5)
        self.assertAlmostEqual(self.replica_ps(output, "far"), 180.0, delta=0.5)
        self.assertAlmostEqual(self.replica_ps(output, "k8"), 150.0, delta=0.5)
        self.assertAlmostEqual(self.run_model()["model_access_ns"], 0.83 + 0.18 + 0.2 + 0.7, delta=0.001)
        self.assertAlmostEqual(self.run_model("+DET_VOLTS=0.1")["model_access_ns"], 0.83 + 0.18 + 0.23 + 0.7, delta=0.001)

    def test_replica_lag_and_precharge_drop(self):
        print("a 20 ps lag at KSEL = 00 only, and RBL 60 mV down, which takes 18 ps off at k = 4")
        output = self.run_bench(*self.known("+T_REP_LAG00=20e-12")).stdout
        self.assertAlmostEqual(self.replica_ps(output, "far"), 200.0, delta=0.5)
        self.assertAlmostEqual(self.replica_ps(output, "k2"), 240.0, delta=0.5)
        output = self.run_bench(*self.known("+RBL_DROP=0.06")).stdout
        self.assertAlmostEqual(self.replica_ps(output, "far"), 162.0, delta=0.5)

    def test_select_limited_by_rbl(self):
        print("a select that passes half as much below RBL = 0.8 V slows the end of the fall")
        half = ",".join(f"{(60e-6 if row < 3 else 120e-6) - (100e-6 if row < 3 else 200e-6) * 0.05 * index:.6e}"
                        for row in range(6) for index in range(13))
        output = self.run_bench(*self.known(f"+SELECT_TABLE={half}")).stdout
        self.assertGreater(self.replica_ps(output, "far"), 190.0)

    def test_garbled_or_short_tables_fail(self):
        print("a table with a word in it, or one value short, stops the model")
        garbled = self.TRACK.split(",")
        garbled[3] = "x"
        for plusarg in (f"+TRACK_TABLE={','.join(garbled)}", f"+SELECT_TABLE={self.SELECT.rsplit(',', 1)[0]}",
                        f"+TRACK_TABLE={','.join(reversed(self.TRACK.split(',')))}"):
            ran = self.run_bench(*self.known(plusarg), check=False)
            self.assertNotEqual(ran.returncode, 0, plusarg[:20])
            self.assertIn("FATAL", ran.stdout + ran.stderr)

    def test_split_from_the_cell_lag_and_droop(self):
        print("54 uA into 25 fF for 180 ps less a 30 ps lag: 324 mV, 756 mV at SAE, and less with a droop of 0.5 /V")
        found = self.run_model("+T_CELL_LAG=30e-12")
        self.assertAlmostEqual(found["model_split_trip_mv"], 324.0, delta=0.2)
        self.assertAlmostEqual(found["model_split_sae_mv"], 324.0 + 54e-6 * 0.2e-9 / 25e-15 * 1e3, delta=0.2)
        self.assertAlmostEqual(found["model_split_trip_k2_mv"], 54e-6 * 210e-12 / 25e-15 * 1e3, delta=0.2)
        self.assertAlmostEqual(found["model_split_trip_k8_mv"], 54e-6 * 120e-12 / 25e-15 * 1e3, delta=0.2)
        found = self.run_model("+T_CELL_LAG=30e-12", "+CELL_DROOP=0.5")
        self.assertAlmostEqual(found["model_split_trip_mv"], 1e3 * (1 - math.exp(-0.5 * 0.324)) / 0.5, delta=0.2)

    def test_write_ending_before_the_trip(self):
        print("a write that ends 50 ps before the replica trips still stores its word")
        self.assertEqual(self.run_model("+T_WRITE=-50e-12")["model_errors"], 0)

    def test_ready_longer_than_the_period_fails(self):
        print("a macro not ready within the 6 ns period drops the next read")
        self.assertGreater(self.run_model("+T_READY=6e-9")["model_errors"], 0)


class Replica(unittest.TestCase):
    TRACK = [0.0, 10e-6, 18e-6, 24e-6]
    SELECT = [[200e-6, 150e-6, 100e-6, 50e-6], [220e-6, 170e-6, 120e-6, 70e-6]]

    def test_tables_pass_through(self):
        print("tracking cell rising and select falling with the strap, rising with RBL")
        track, select = model_figures.replica_tables(self.TRACK, self.SELECT)
        self.assertEqual(track, self.TRACK)
        self.assertEqual(select, self.SELECT)

    def test_swapped_or_garbled_tables_fail(self):
        print("tracking cell falling, select rising with the strap, RBL rows swapped, a short row, a NaN")
        for track, select in ((self.TRACK[::-1], self.SELECT),
                              (self.TRACK, [row[::-1] for row in self.SELECT]),
                              (self.TRACK, self.SELECT[::-1]),
                              (self.TRACK, [self.SELECT[0], self.SELECT[1][:3]]),
                              (self.TRACK[:3] + [math.nan], self.SELECT),
                              (self.TRACK, [self.SELECT[0]])):
            with self.assertRaises(MeasureError):
                model_figures.replica_tables(track, select)

    def test_detector_delay_against_fall_rate(self):
        print("100 ps plus 0.15 V over the fall rate, from rates given in either order")
        delays = [100e-12 + 0.15 / rate for rate in (2e9, 8e9)]
        self.assertAlmostEqual(model_figures.slew_volts([2e9, 8e9], delays), 0.15, delta=1e-6)
        self.assertAlmostEqual(model_figures.slew_volts([8e9, 2e9], delays[::-1]), 0.15, delta=1e-6)

    def test_detector_delay_that_falls_or_lacks_a_rate_fails(self):
        print("delays swapped between the rates, one rate only, a NaN delay")
        delays = [100e-12 + 0.15 / rate for rate in (2e9, 8e9)]
        for rates, times in (([2e9, 8e9], delays[::-1]), ([2e9, 2e9], delays), ([2e9], delays[:1]),
                             ([2e9, 8e9], [delays[0], math.nan])):
            with self.assertRaises(MeasureError):
                model_figures.slew_volts(rates, times)

    def test_fall_rate_at_a_level(self):
        print("RBL falls 0.6 V in 0.3 ns through 0.9 V and 0.6 V in 0.4 ns through 0.3 V")
        data = waves("path.txt")
        self.assertAlmostEqual(model_figures.fall_rate(data, "rbl", 0.9, 0, 5 * NS) / 1e9, 2.0, delta=1e-3)
        self.assertAlmostEqual(model_figures.fall_rate(data, "rbl", 0.3, 0, 5 * NS) / 1e9, 1.5, delta=1e-3)

    def test_fall_rate_of_a_rising_or_missing_node_fails(self):
        print("SAE only rises through 0.6 V before 3 ns, and no wl0 was saved")
        data = waves("path.txt")
        with self.assertRaises(MeasureError):
            model_figures.fall_rate(data, "sae", 0.6, 0, 3 * NS)
        with self.assertRaises(MeasureError):
            model_figures.fall_rate(data, "wl0", 0.6, 0, 5 * NS)

    def test_select_device_comes_from_the_array(self):
        print("the select is the array's XSEL0 device on the nodes given")
        line = model_bench.select_line("probe", "D", "G", "S", "B")
        self.assertTrue(line.startswith("Xprobe D G S B sg13_lv_nmos "))
        source = (ROOT / "spice" / "array.spice").read_text()
        self.assertIn("XSEL0 RBL WL0 TS0 VSUB " + line.split(" ", 5)[5], source)


if __name__ == "__main__":
    unittest.main()
