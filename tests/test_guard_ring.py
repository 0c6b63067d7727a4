# Guard-ring check tests

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import guard_ring_cases  # noqa: E402

CHECK = os.path.join(ROOT, "checks", "guard_ring.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# Expected outcome of each case, and the words its message must contain
EXPECTED = {
    "good": ("pass", ["power_osc", "3 MOS inside", "20.00 x 14.00 um", "GND"]),
    "gap_activ": ("fail", ["open", "Activ"]),
    "gap_metal1": ("fail", ["open", "Metal1"]),
    "gap_psd": ("fail", ["open", "pSD"]),
    "corner_activ": ("fail", ["open", "Activ"]),
    "shorted_label": ("fail", ["also carries label VDD"]),
    "floating_label": ("fail", ["not connected", "GND"]),
    "label_pin_purpose": ("fail", ["no GND label", "10/2"]),
    "label_in_subcell": ("fail", ["no GND label", "subcell"]),
    "mos_outside": ("fail", ["1 of 3 MOS outside the ring"]),
    "bare_run_long": ("fail", ["without Cont", "(0.000, 4.440) um to (0.600, 9.420) um"]),
    "bare_run_over": ("fail", ["without Cont"]),
    "bare_run_under": ("pass", ["power_osc", "3 MOS inside"]),
    "no_mos": ("fail", ["no MOS"]),
    "no_activ": ("fail", ["no shapes on Activ"]),
    "no_psd": ("fail", ["no shapes on pSD"]),
    "no_cont": ("fail", ["no shapes on Cont"]),
    "no_metal1": ("fail", ["no shapes on Metal1"]),
    "missing_cell": ("fail", ["cell power_osc not in"]),
    "garbage": ("fail", ["cannot read GDS"]),
    "truncated": ("fail", ["cannot read GDS"]),
    "missing_file": ("fail", ["cannot read GDS"]),
}


def run_check(*arguments):
    result = subprocess.run([PYTHON, CHECK] + list(arguments), capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines(), result.stderr


class GuardRingCases(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="guard_ring_")
        print("\nwriting guard-ring cases to {}".format(cls.folder.name), flush=True)
        cls.paths = guard_ring_cases.write_cases(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check_case(self, name):
        outcome, words = EXPECTED[name]
        code, lines, errors = run_check(self.paths[name], "--cell", guard_ring_cases.CELL)
        print("case {}: expect {}, exit {}".format(name, outcome, code), flush=True)
        for line in lines:
            print("  " + line, flush=True)
        text = "\n".join(lines)

        self.assertTrue(lines, "no output, stderr: " + errors)
        if outcome == "pass":
            self.assertEqual(code, 0, text)
            self.assertEqual(len(lines), 1, text)
            self.assertTrue(lines[0].startswith("guard_ring: pass"), text)
        else:
            self.assertEqual(code, 1, text)
            for line in lines:
                self.assertTrue(line.startswith("guard_ring: FAIL"), text)
        for word in words:
            self.assertIn(word, text)

    def test_cases_complete(self):
        print("case list: {} written, {} expected".format(len(self.paths), len(EXPECTED)), flush=True)
        self.assertEqual(sorted(self.paths), sorted(EXPECTED))

    def test_missing_arguments(self):
        code, lines, _ = run_check(self.paths["good"])
        print("missing --cell: exit {}".format(code), flush=True)
        for line in lines:
            print("  " + line, flush=True)
        self.assertEqual(code, 1)
        self.assertTrue(lines and lines[0].startswith("guard_ring: FAIL"))

    def test_other_ground_name(self):
        code, lines, _ = run_check(self.paths["good"], "--cell", guard_ring_cases.CELL,
                                   "--ground", "VSS")
        print("good case with --ground VSS: exit {}".format(code), flush=True)
        for line in lines:
            print("  " + line, flush=True)
        self.assertEqual(code, 1)
        self.assertIn("no VSS label", "\n".join(lines))


def add_case_test(name):
    def test(self):
        self.check_case(name)
    test.__name__ = "test_case_" + name
    setattr(GuardRingCases, test.__name__, test)


for case_name in EXPECTED:
    add_case_test(case_name)


class DrawnOscillator(unittest.TestCase):

    def test_power_osc(self):
        path = os.environ.get("CUNLINK_OSC_GDS")
        if not path:
            print("\ndrawn power_osc: skipped, CUNLINK_OSC_GDS is not set", flush=True)
            self.skipTest("CUNLINK_OSC_GDS is not set, so the drawn power_osc is not checked")
        code, lines, errors = run_check(path, "--cell", "power_osc")
        print("\ndrawn power_osc {}: exit {}".format(path, code), flush=True)
        for line in lines:
            print("  " + line, flush=True)
        self.assertEqual(code, 0, "\n".join(lines) + errors)
        self.assertEqual(len(lines), 1, "\n".join(lines))
        self.assertTrue(lines[0].startswith("guard_ring: pass power_osc"), lines[0])


if __name__ == "__main__":
    unittest.main(verbosity=2)
