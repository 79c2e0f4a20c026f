"""The set-up and hold search, its trial sequence, deck and results, with a stand-in simulator."""
import contextlib
import io
import json
import os
import pathlib
import re
import shutil
import sys
import tempfile
import time
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "timing"
sys.path.insert(0, str(ROOT / "scripts"))

import timing  # noqa: E402

NS = 1e-9


def edges(text, pin):
    """Middle times of the edges of one input source in a deck, in ns."""
    line = next(line for line in text.splitlines() if line.startswith(f"V{pin.lower()} {pin}IN 0 pwl("))
    times = [float(time) for time in re.findall(r"([0-9.]+)n", line)]
    return [round((first + second) / 2, 4) for first, second in zip(times[1::2], times[2::2])]


def threshold(boundaries):
    """A stand-in trial that passes at and above each mode's boundary, in seconds."""
    def trial(mode, offset):
        return 0 if offset >= boundaries[mode] - 1e-15 else 3
    return trial


class Sequence(unittest.TestCase):
    def test_known_words(self):
        print("the trial reads 5555, aaaa, 5555 and aaaa and leaves words 5 and 10 at aaaa")
        outputs, memory = timing.expected()
        self.assertEqual(outputs, [0x5555, 0x5555, 0xAAAA, 0x5555, 0x5555, 0x5555, 0xAAAA])
        self.assertEqual(memory[5], 0xAAAA)
        self.assertEqual(memory[10], 0xAAAA)
        self.assertEqual([memory[word] for word in (0, 1, 15)], [0xCCCC, 0x3333, 0x3333])

    def test_every_pin_edge_is_seen_late_and_early(self):
        print("a late or early capture of any single input edge changes Q or the words")
        pins = list(timing.inputs(timing.SEQUENCE[0]))
        self.assertEqual(len(pins), 22)
        wanted = {(pin, edge, mode) for pin in pins for edge in ("rise", "fall") for mode in ("setup", "hold")}
        self.assertEqual(wanted - timing.coverage(), set())

    def test_coverage_sees_a_blind_sequence(self):
        print("two reads of equal words see no address edge, and no data edge without a write")
        reads = (timing.Operation(True, False, 5, 0x5555), timing.Operation(True, False, 10, 0xAAAA))
        self.assertEqual(timing.coverage(reads, [0xAAAA] * 16, 0x5555), set())
        print("the same reads of unequal words see every address edge")
        memory = [0xAAAA] * 16
        memory[10] = 0x5555
        seen = timing.coverage(reads, memory, 0xAAAA)
        self.assertEqual({pin for pin, _, _ in seen}, {"A0", "A1", "A2", "A3"})

    def test_every_read_moves_every_bit_of_q(self):
        print("each read gives the inverse of the word at Q before it")
        outputs, _ = timing.expected()
        previous = timing.INITIAL_OUTPUT
        for operation, output in zip(timing.SEQUENCE, outputs):
            if operation.enable and not operation.write:
                self.assertEqual(output ^ previous, 0xFFFF)
            previous = output


class Deck(unittest.TestCase):
    def test_hold_moves_the_inputs_after_the_edge_before(self):
        print("hold at +0.43 ns: EN falls 0.43 ns after the fifth edge and rises 0.43 ns after the sixth")
        deck = timing.TrialDeck("hold", 0.43 * NS)
        text = deck.text("header.spice", "cells.spice")
        clocks = [deck.clock_time(index) / NS for index in range(len(timing.SEQUENCE))]
        self.assertEqual(edges(text, "EN"), [round(clocks[4] + 0.43, 4), round(clocks[5] + 0.43, 4)])

    def test_setup_moves_the_inputs_before_their_own_edge(self):
        print("set-up at +0.43 ns: EN falls 0.43 ns before the sixth edge; at -0.2 ns, 0.2 ns after it")
        deck = timing.TrialDeck("setup", 0.43 * NS)
        clock = deck.clock_time(5) / NS
        self.assertEqual(edges(deck.text("h", "n"), "EN")[0], round(clock - 0.43, 4))
        late = timing.TrialDeck("setup", -0.2 * NS)
        self.assertEqual(edges(late.text("h", "n"), "EN")[0], round(clock + 0.2, 4))

    def test_every_input_moves_at_the_offset(self):
        print("WE, A0, D0 and D15 move only at the hold offset after an edge")
        deck = timing.TrialDeck("hold", 0.25 * NS)
        text = deck.text("h", "n")
        clocks = {round(deck.clock_time(index) / NS + 0.25, 4) for index in range(len(timing.SEQUENCE))}
        for pin in ("WE", "A0", "A3", "D0", "D15"):
            self.assertTrue(edges(text, pin), pin)
            self.assertLessEqual(set(edges(text, pin)), clocks, pin)

    def test_deck_reads_the_sign_off_files_and_measures_each_result_once(self):
        print("the deck includes the header and netlist first, and measures every result once")
        text = timing.TrialDeck("setup", 0.1 * NS).text("/corner/header.spice", "/corner/cells.spice")
        lines = text.splitlines()
        self.assertEqual(lines[1:3], ['.include "/corner/header.spice"', '.include "/corner/cells.spice"'])
        self.assertFalse(any(re.match(r"(?i)\.param\s+vdd", line) for line in lines))
        measured = re.findall(r"^meas tran (\w+) ", text, re.M)
        self.assertEqual(measured, timing.result_names())
        self.assertEqual(len(set(measured)), 7 * 16 + 256)

    def test_unknown_mode_fails(self):
        print("a mode other than setup or hold is refused")
        with self.assertRaises(ValueError):
            timing.TrialDeck("recovery", 0.1 * NS)


class Results(unittest.TestCase):
    def read(self, name):
        return timing.read_results(CASES / name, timing.result_names())

    def test_clean_trial_has_no_wrong_bit(self):
        print("a trial with every bit at its rail has no wrong bit")
        self.assertEqual(timing.wrong_bits(self.read("pass.txt"), 1.2)[0], 0)

    def test_wrong_bits_are_counted(self):
        print("a lost Q bit and a lost written bit are two wrong bits")
        wrong, lines = timing.wrong_bits(self.read("fail.txt"), 1.2)
        self.assertEqual(wrong, 2)
        self.assertEqual(lines, ["Q after operation 2: bits [3] differ from aaaa", "word 5: bits [0] differ from aaaa"])

    def test_a_bit_between_the_rails_is_wrong(self):
        print("a Q bit at half supply is wrong")
        values = self.read("pass.txt")
        values["q6_7"] = 0.6
        self.assertEqual(timing.wrong_bits(values, 1.2)[0], 1)

    def test_missing_or_garbled_results_fail(self):
        for name in ("truncated.txt", "garbled.txt", "absent.txt"):
            print(f"{name} is refused")
            with self.assertRaises(timing.TrialError):
                self.read(name)

    def test_a_value_far_outside_the_supply_fails(self):
        for value in (1e30, -0.5, float("nan")):
            print(f"a result of {value} V is refused, not counted")
            values = self.read("pass.txt")
            values["cell3_3"] = value
            with self.assertRaises(timing.TrialError):
                timing.wrong_bits(values, 1.2)


class Boundary(unittest.TestCase):
    def search(self, trial, low=-0.32, steps=128, points=1):
        return timing.boundary(trial, low, 0.01, steps, points, report=lambda text: None)

    def test_known_boundary(self):
        for points in (1, 3):
            print(f"a trial that passes from +0.43 ns gives 0.43 ns with {points} points a round")
            found, trials = self.search(lambda offset: 0 if offset >= 0.43 * NS - 1e-15 else 5, points=points)
            self.assertAlmostEqual(found / NS, 0.43, places=9)
            self.assertEqual(trials[round(0.42 * NS, 15)], 5)
            self.assertEqual(trials[round(0.43 * NS, 15)], 0)

    def test_boundary_between_grid_points_rounds_up(self):
        print("a boundary at +0.125 ns gives the grid point above it, 0.13 ns")
        found, _ = self.search(lambda offset: 0 if offset >= 0.125 * NS else 1)
        self.assertAlmostEqual(found / NS, 0.13, places=9)

    def test_bisection_takes_seven_trials_on_128_steps(self):
        print("a boundary inside the range costs seven trials and never tries the ends")
        found, trials = self.search(lambda offset: 0 if offset >= 0.43 * NS - 1e-15 else 5)
        self.assertEqual(len(trials), 7)
        self.assertNotIn(round(-0.32 * NS, 15), trials)
        self.assertNotIn(round(0.96 * NS, 15), trials)

    def test_boundary_at_the_ends_is_checked(self):
        print("a boundary one step above the low end tries the low end, which must fail")
        found, trials = self.search(lambda offset: 0 if offset >= -0.31 * NS - 1e-15 else 1)
        self.assertAlmostEqual(found / NS, -0.31, places=9)
        self.assertEqual(trials[round(-0.32 * NS, 15)], 1)
        print("a boundary at the high end tries it, and it must pass")
        found, trials = self.search(lambda offset: 0 if offset >= 0.96 * NS - 1e-15 else 1)
        self.assertAlmostEqual(found / NS, 0.96, places=9)

    def test_range_that_does_not_bracket_fails(self):
        for name, trial in (("passes everywhere", lambda offset: 0), ("fails everywhere", lambda offset: 2)):
            print(f"a trial that {name} has no boundary in the range")
            with self.assertRaises(timing.SearchError):
                self.search(trial)

    def test_latest_failure_is_kept_in_both_orders(self):
        # Three points a round try +0.00, +0.32 and +0.64 ns first
        print("a pass at +0.00 ns below failures up to +0.5 ns: the boundary is +0.5 ns")
        early_pass = {round(0.0 * NS, 15): 0}
        found, _ = self.search(lambda offset: early_pass.get(offset, 0 if offset >= 0.5 * NS - 1e-15 else 1), points=3)
        self.assertAlmostEqual(found / NS, 0.5, places=9)
        print("a failure at +0.64 ns above passes from +0.2 ns: the boundary is the next step, +0.65 ns")
        late_failure = {round(0.64 * NS, 15): 4}
        found, _ = self.search(lambda offset: late_failure.get(offset, 0 if offset >= 0.2 * NS - 1e-15 else 1), points=3)
        self.assertAlmostEqual(found / NS, 0.65, places=9)

    def test_a_trial_that_gives_no_count_fails(self):
        for value in (None, -1, True, 0.0):
            print(f"a trial that gives {value!r} stops the search")
            with self.assertRaises(timing.SearchError):
                self.search(lambda offset: value)

    def test_a_failed_trial_stops_the_search(self):
        print("a simulation error in a trial is no pass")

        def broken(offset):
            raise timing.TrialError("no results")
        with self.assertRaises(timing.TrialError):
            self.search(broken)


class Characterise(unittest.TestCase):
    def test_setup_and_hold_are_each_their_own(self):
        for boundaries in ({"setup": -0.17 * NS, "hold": 0.43 * NS}, {"setup": 0.43 * NS, "hold": -0.17 * NS},
                           {"setup": 0.21 * NS, "hold": 0.05 * NS}):
            print(f"set-up {boundaries['setup'] / NS:+.2f} ns and hold {boundaries['hold'] / NS:+.2f} ns come back as such")
            found = timing.characterise(threshold(boundaries), workers=2, report=lambda text: None)
            for mode in ("setup", "hold"):
                self.assertAlmostEqual(found[mode][0] / NS, boundaries[mode] / NS, places=9)

    def test_a_failed_search_stops_the_other(self):
        print("a broken hold trial stops the set-up search after its trial in flight")
        calls = []

        def trial(mode, offset):
            if mode == "hold":
                raise timing.TrialError("no results")
            calls.append(offset)
            time.sleep(0.2)
            return 0 if offset >= 0 else 1
        with self.assertRaises(timing.TrialError):
            timing.characterise(trial, workers=2, report=lambda text: None)
        self.assertLessEqual(len(calls), 2)


class Bench(unittest.TestCase):
    def run_bench(self, fake="", hold_ps=430, setup_ps=-170, environment=True):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        saved = dict(os.environ)
        self.addCleanup(lambda: (os.environ.clear(), os.environ.update(saved)))
        os.environ["PATH"] = f"{CASES}{os.pathsep}{os.environ['PATH']}"
        os.environ.update(FAKE_NGSPICE=fake, FAKE_HOLD_PS=str(hold_ps), FAKE_SETUP_PS=str(setup_ps),
                          SIGNOFF_CORNER="slow")
        for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
            os.environ.pop(name, None)
        if environment:
            os.environ.update(SIGNOFF_DIR=folder.name, SIGNOFF_HEADER=os.path.join(folder.name, "header.spice"),
                              SIGNOFF_NETLIST=os.path.join(folder.name, "cells.spice"))
            pathlib.Path(folder.name, "header.spice").write_text("* slow\n.temp -40\n.param vdd=1.2\n")
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            status = timing.main(["search"])
        return status, output.getvalue(), pathlib.Path(folder.name)

    def test_figures_of_a_corner(self):
        print("the bench finds set-up -0.17 ns and hold 0.43 ns through the stand-in simulator")
        status, text, folder = self.run_bench()
        self.assertEqual(status, 0)
        lines = text.splitlines()
        self.assertIn("setup_ns = -0.17", lines)
        self.assertIn("hold_ns = 0.43", lines)
        self.assertIn("resolution_ns = 0.01", lines)
        summary = json.loads((folder / "timing.json").read_text())
        self.assertEqual((summary["setup_ns"], summary["hold_ns"], summary["corner"]), (-0.17, 0.43, "slow"))
        self.assertTrue((folder / "hold" / "hold_+0430ps" / "run.sp").is_file())
        self.assertIn("Q after operation 2: bits [3] differ from aaaa", (folder / "hold" / "hold_+0420ps" / "errors.txt").read_text())

    def test_failed_simulations_give_no_figure(self):
        for fake in ("abort", "garbled", "truncated", "silent"):
            print(f"a {fake} simulation stops the bench with no figure")
            status, text, folder = self.run_bench(fake)
            self.assertEqual(status, 1)
            self.assertNotIn("hold_ns", text)
            self.assertFalse((folder / "timing.json").exists())

    def test_boundary_outside_the_range_fails(self):
        print("a hold above the range stops the bench with no figure")
        status, text, folder = self.run_bench(hold_ps=2000)
        self.assertEqual(status, 1)
        self.assertNotIn("hold_ns", text)

    def test_bench_needs_signoff(self):
        print("without the sign-off environment the bench stops")
        status, text, folder = self.run_bench(environment=False)
        self.assertEqual(status, 1)


class Table(unittest.TestCase):
    def write_corners(self, figures):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        for corner, (setup, hold) in figures.items():
            place = pathlib.Path(folder.name, "spec", "timing", corner)
            place.mkdir(parents=True)
            shutil.copy(CASES / "corner.json", place / "timing.json")
            summary = json.loads((place / "timing.json").read_text())
            summary.update(corner=corner, setup_ns=setup, hold_ns=hold)
            (place / "timing.json").write_text(json.dumps(summary))
        return folder.name

    def test_worst_of_the_corners_in_both_orders(self):
        for figures in ({"slow": (0.12, 0.31), "fast": (-0.05, 0.47)}, {"slow": (-0.05, 0.47), "fast": (0.12, 0.31)}):
            print(f"corners {figures}: the worst row takes set-up 0.12 ns and hold 0.47 ns")
            rows = timing.table(self.write_corners(figures), ["slow", "fast"])
            self.assertEqual([row["corner"] for row in rows], ["slow", "fast", "worst"])
            self.assertEqual((rows[-1]["setup_ns"], rows[-1]["hold_ns"]), (0.12, 0.47))

    def test_table_is_written(self):
        print("the table goes to a CSV file and is printed")
        folder = self.write_corners({"slow": (0.12, 0.31), "fast": (-0.05, 0.47)})
        out = pathlib.Path(folder, "timing.csv")
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            status = timing.main(["table", folder, "--corners", "slow,fast", "--out", str(out)])
        self.assertEqual(status, 0)
        self.assertEqual(out.read_text().splitlines()[0], "corner,setup_ns,hold_ns,resolution_ns")
        self.assertIn("worst", output.getvalue())

    def test_missing_or_garbled_corner_fails(self):
        print("a corner with no figures stops the table")
        folder = self.write_corners({"slow": (0.12, 0.31)})
        with self.assertRaises(ValueError):
            timing.table(folder, ["slow", "fast"])
        print("a corner whose hold is not a number stops the table")
        folder = self.write_corners({"slow": (0.12, None), "fast": (0.1, 0.2)})
        with self.assertRaises(ValueError):
            timing.table(folder, ["slow", "fast"])
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(timing.main(["table", folder, "--out", str(pathlib.Path(folder, "t.csv"))]), 1)


if __name__ == "__main__":
    unittest.main()
