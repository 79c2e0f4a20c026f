"""Tests of the read SNM post script."""

import importlib.util
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "scripts", "snm.py")
CASES = os.path.join(ROOT, "tests", "cases", "snm")

spec = importlib.util.spec_from_file_location("snm", SCRIPT)
snm = importlib.util.module_from_spec(spec)
spec.loader.exec_module(snm)

# Each case is a pair of piecewise-linear inverters with a flat top at 1 V,
# a straight fall from (a, 1) to (b, low) and a flat bottom. Solving the
# diagonal gap between the segments by hand gives these sides in mV.
#   ul_small: q-forced (0.35, 0.55, 0.12), qb-forced (0.45, 0.70, 0.08)
#     stored 0: 1.92/5.4 - 0.08 = 275.556, stored 1: 4.2384/4.68 - 0.55 = 355.641
#   lr_small: the same butterfly mirrored about q = qb, so the lobes swap
#   symmetric: both (0.40, 0.60, 0.10), each lobe 3.5/11 = 318.182
SMALL_MV = 1920 / 5.4 - 80
LARGE_MV = 4238.4 / 4.68 - 550
SYMMETRIC_MV = 3500 / 11
TOLERANCE_MV = 0.05


def case(name):
    return os.path.join(CASES, name)


def run_script(*args, env=None):
    return subprocess.run([sys.executable, SCRIPT, *args], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def lobes_mv(folder):
    forced_q = snm.read_curve(os.path.join(folder, snm.FORCED_Q))
    forced_qb = snm.read_curve(os.path.join(folder, snm.FORCED_QB))
    low_q, high_q = snm.lobes(forced_q, forced_qb)
    return low_q * 1e3, high_q * 1e3


class Lobes(unittest.TestCase):

    def test_symmetric(self):
        low_q, high_q = lobes_mv(case("symmetric"))
        print(f"\n  symmetric: {low_q:.3f} and {high_q:.3f} mV, expected {SYMMETRIC_MV:.3f}")
        self.assertAlmostEqual(low_q, SYMMETRIC_MV, delta=TOLERANCE_MV)
        self.assertAlmostEqual(high_q, SYMMETRIC_MV, delta=TOLERANCE_MV)

    def test_stored_zero_lobe_smaller(self):
        low_q, high_q = lobes_mv(case("ul_small"))
        print(f"\n  ul_small: stored 0 {low_q:.3f} mV, stored 1 {high_q:.3f} mV")
        self.assertAlmostEqual(low_q, SMALL_MV, delta=TOLERANCE_MV)
        self.assertAlmostEqual(high_q, LARGE_MV, delta=TOLERANCE_MV)

    def test_stored_one_lobe_smaller(self):
        low_q, high_q = lobes_mv(case("lr_small"))
        print(f"\n  lr_small: stored 0 {low_q:.3f} mV, stored 1 {high_q:.3f} mV")
        self.assertAlmostEqual(low_q, LARGE_MV, delta=TOLERANCE_MV)
        self.assertAlmostEqual(high_q, SMALL_MV, delta=TOLERANCE_MV)

    def test_swapped_axes_do_not_pass(self):
        with tempfile.TemporaryDirectory() as folder:
            for name in (snm.FORCED_Q, snm.FORCED_QB):
                with open(os.path.join(case("ul_small"), name)) as source:
                    lines = source.readlines()
                lines[0] = " v-sweep v(xcell.qb) v(xcell.q)\n"
                with open(os.path.join(folder, name), "w") as target:
                    target.writelines(lines)
            result = run_script(folder)
            print(f"\n  swapped axes: exit {result.returncode}, {result.stdout.strip()!r}")
            if result.returncode == 0:
                value = float(result.stdout.split("=")[1])
                self.assertGreater(abs(value - SMALL_MV), 1.0)


class Command(unittest.TestCase):

    def check_value(self, result, expected_mv):
        self.assertEqual(result.returncode, 0, result.stderr)
        lines = result.stdout.splitlines()
        self.assertEqual(len(lines), 1)
        name, value = lines[0].split(" = ")
        self.assertEqual(name, "snm_mv")
        self.assertAlmostEqual(float(value), expected_mv, delta=TOLERANCE_MV)

    def test_smaller_lobe_in_both_orders(self):
        for name in ("ul_small", "lr_small"):
            result = run_script(case(name))
            print(f"\n  {name}: {result.stdout.strip()}")
            self.check_value(result, SMALL_MV)

    def test_folder_from_environment(self):
        env = dict(os.environ, SIGNOFF_DIR=case("symmetric"))
        result = run_script(env=env)
        print(f"\n  SIGNOFF_DIR: {result.stdout.strip()}")
        self.check_value(result, SYMMETRIC_MV)

    def check_failure(self, folder, label):
        result = run_script(folder)
        print(f"\n  {label}: exit {result.returncode}, {result.stderr.strip().splitlines()[-1]}")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("snm_mv", result.stdout)

    def test_missing_file_fails(self):
        self.check_failure(case("missing"), "missing")

    def test_garbled_file_fails(self):
        self.check_failure(case("garbled"), "garbled")

    def test_empty_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            shutil.copy(os.path.join(case("symmetric"), snm.FORCED_Q), folder)
            open(os.path.join(folder, snm.FORCED_QB), "w").close()
            self.check_failure(folder, "empty")

    def test_single_lobe_fails(self):
        self.check_failure(case("one_lobe"), "one lobe")

    def test_no_folder_fails(self):
        env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        result = run_script(env=env)
        print(f"\n  no folder: exit {result.returncode}")
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("snm_mv", result.stdout)


if __name__ == "__main__":
    unittest.main(verbosity=2)
