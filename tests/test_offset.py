"""Known-answer tests of the sense-amplifier offset bench."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "bench" / "offset.spice"
SENSEAMP = ROOT / "spice" / "senseamp.spice"
CASES = ROOT / "tests" / "cases" / "offset"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = KIT / "libs.tech" / "ngspice" / "models"
SPICEINIT = KIT / "libs.tech" / "ngspice" / ".spiceinit"

FIGURE = re.compile(r"(?m)^offset_mv = (.*)$")
SEARCH_ERROR = re.compile(r"(?m)^Error: offset search: .*$")


def progress(message):
    print(f"  {message}", flush=True)


def read_offset(log):
    """The one offset_mv figure of a log, or ValueError if it is missing, repeated or not a number."""
    found = FIGURE.findall(log)
    if len(found) != 1:
        raise ValueError(f"expected one offset_mv line, found {len(found)}")
    value = float(found[0])
    if not math.isfinite(value):
        raise ValueError(f"offset_mv is {found[0]}")
    return value


def build_deck(cell="senseamp", parameters="", fixture=None, seed=None, search=None):
    """The bench with the typical models in front, optionally another amplifier cell and search range."""
    title, body = DECK.read_text().split("\n", 1)

    # Point the include at the amplifier in this tree
    body, count = re.subn(r"(?im)^\.include\s+\S*senseamp\.spice\s*$", f".include {SENSEAMP}", body)
    if count != 1:
        raise AssertionError("the bench no longer includes spice/senseamp.spice once")

    # Swap the amplifier under test for a fixture
    if cell != "senseamp":
        body, count = re.subn(r"(?im)^(x\S+\s.*\s)senseamp\s*$", rf"\g<1>{cell} {parameters}", body)
        if count != 1:
            raise AssertionError("the bench no longer has one senseamp instance")
        body += f"\n.include {CASES / fixture}\n"

    # Narrow the search range
    if search is not None:
        low, high = search
        body, low_count = re.subn(r"(?m)^set low = \S+$", f"set low = {low:.6g}", body)
        body, high_count = re.subn(r"(?m)^set high = \S+$", f"set high = {high:.6g}", body)
        if (low_count, high_count) != (1, 1):
            raise AssertionError("the bench no longer sets its search range by 'set low' and 'set high'")

    # Load the kit at the typical corner, with one mismatch sample if asked
    section = "_mismatch" if seed is not None else ""
    header = [
        f".lib {MODELS / 'cornerMOSlv.lib'} mos_tt{section}",
        f".lib {MODELS / 'cornerCAP.lib'} cap_typ{section}",
        f".lib {MODELS / 'cornerRES.lib'} res_typ{section}",
        ".temp 27",
    ]
    if seed is not None:
        header.append(f".option seed={seed}")
    return "\n".join([title, *header, body])


def run_deck(text):
    """Run one deck in a fresh folder with the kit's start-up file, and return its log."""
    with tempfile.TemporaryDirectory(prefix="offset_test_") as folder:
        shutil.copy(SPICEINIT, Path(folder) / ".spiceinit")
        (Path(folder) / "offset.sp").write_text(text)
        environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parent))
        done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=600)
        return done.stdout + done.stderr


class OffsetBench(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        for needed in (DECK, SENSEAMP, SPICEINIT, MODELS / "cornerMOSlv.lib"):
            if not needed.exists():
                raise AssertionError(f"{needed} is missing, so the offset bench can't be tested")
        if shutil.which("ngspice") is None:
            raise AssertionError("ngspice is not installed, so the offset bench can't be tested")

    def measure(self, label, **options):
        progress(f"running {label}")
        log = run_deck(build_deck(**options))
        errors = SEARCH_ERROR.findall(log)
        self.assertFalse(errors, f"{label}: {errors}")
        value = read_offset(log)
        progress(f"{label}: offset_mv = {value:+.2f}")
        return value

    def expect_failure(self, label, reason, **options):
        progress(f"running {label}, which must fail")
        log = run_deck(build_deck(**options))
        self.assertRegex(log, reason, f"{label}: the search did not stop as expected")
        self.assertIsNone(FIGURE.search(log), f"{label}: an offset was printed all the same")
        progress(f"{label}: failed as it must ({SEARCH_ERROR.search(log)[0]})")

    def test_balanced_amplifier(self):
        offset = self.measure("nominal amplifier, no mismatch")
        self.assertLess(abs(offset), 1.0)

    def test_planted_positive_offset(self):
        offset = self.measure("planted +20 mV", cell="senseamp_planted", parameters="plant=0.02",
                              fixture="planted.spice")
        self.assertAlmostEqual(offset, 20.0, delta=2.0)

    def test_planted_negative_offset(self):
        offset = self.measure("planted -20 mV", cell="senseamp_planted", parameters="plant=-0.02",
                              fixture="planted.spice")
        self.assertAlmostEqual(offset, -20.0, delta=2.0)

    def test_mismatch_sample_holds_through_search(self):
        offset = self.measure("mismatch sample, seed 3", seed=3)
        self.assertGreater(abs(offset), 2.0, "seed 3 draws a clear offset, so the mismatch models were not loaded")
        window = (offset / 1000 - 0.0005, offset / 1000 + 0.0005)
        narrowed = self.measure("same sample, search within 0.5 mV of it", seed=3, search=window)
        self.assertAlmostEqual(narrowed, offset, delta=0.5)

    def test_amplifier_that_never_fires(self):
        self.expect_failure("amplifier with SAE held low", r"Error: offset search: no decision",
                            cell="senseamp_dead", fixture="dead.spice")

    def test_offset_above_search_range(self):
        self.expect_failure("planted +300 mV", r"Error: offset search: OUT = 0 at the high end",
                            cell="senseamp_planted", parameters="plant=0.3", fixture="planted.spice")

    def test_offset_below_search_range(self):
        self.expect_failure("planted -300 mV", r"Error: offset search: OUT = 1 at the low end",
                            cell="senseamp_planted", parameters="plant=-0.3", fixture="planted.spice")

    def test_garbled_figure(self):
        progress("reading missing, repeated and garbled figures")
        for log in ("", "offset_mv = 1.2.3\n", "offset_mv = nan\n", "offset_mv = 1\noffset_mv = 2\n"):
            with self.assertRaises(ValueError, msg=repr(log)):
                read_offset(log)
        self.assertEqual(read_offset("probe 3: split 0 V gives OUT 1\noffset_mv = -4.5\n"), -4.5)


if __name__ == "__main__":
    unittest.main(verbosity=2)
