# npn row check tests

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import npn_rows_cases  # noqa: E402

CHECK = os.path.join(ROOT, "checks", "npn_rows.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

# Expected outcome of each case, its number of output lines and the words
# its message must contain
EXPECTED = {
    "good": ("pass", 1, ["error_amp: 2 rows, 8 working devices, 4 dummies"]),
    "dummy_deleted_left": ("fail", 1, [
        "row 1 of 2 at y 0.000 um", "(C ca, B vb, E ve)", "left end at (7.000, 0.000) um", "not a dummy"]),
    "dummy_deleted_right": ("fail", 1, [
        "row 2 of 2 at y 8.000 um", "(C cb, B vb, E ve)", "right end at (28.000, 8.000) um"]),
    "dummy_swapped": ("fail", 1, [
        "row 1 of 2", "left end at (0.000, 0.000) um",
        "a dummy sits inside the row at (14.000, 0.000) um"]),
    "dummy_opened": ("fail", 1, ["row 1 of 2", "left end at (0.000, 0.000) um", "not a dummy"]),
    "dummy_half_shorted": ("fail", 1, ["row 1 of 2", "right end at (35.000, 0.000) um", "not a dummy"]),
    "dummy_row": ("pass", 1, ["error_amp: 2 rows, 4 working devices, 8 dummies"]),
    "only_dummies": ("fail", 1, ["no working npn13G2 in error_amp", "all 6"]),
    "unequal_long_below": ("pass", 1, ["error_amp: 2 rows, 8 working devices, 4 dummies"]),
    "unequal_short_below": ("pass", 1, ["error_amp: 2 rows, 8 working devices, 4 dummies"]),
    "unequal_long_below_short_open": ("fail", 1, ["row 2 of 2", "right end at (28.000, 8.000) um"]),
    "unequal_short_below_short_open": ("fail", 1, ["row 1 of 2", "right end at (28.000, 0.000) um"]),
    "unequal_long_below_long_open": ("fail", 1, ["row 1 of 2", "left end at (7.000, 0.000) um"]),
    "unequal_short_below_long_open": ("fail", 1, ["row 2 of 2", "left end at (7.000, 8.000) um"]),
    "row_jog_small": ("pass", 1, ["error_amp: 2 rows, 8 working devices, 4 dummies"]),
    "row_jog_large": ("fail", 1, ["row 2 of 3 at y 0.500 um", "left and right end at (14.000, 0.500) um"]),
    "wide_units": ("pass", 1, ["error_amp: 2 rows, 8 working devices, 4 dummies"]),
    "flat_good": ("pass", 1, ["error_amp: 2 rows, 8 working devices, 4 dummies, 12 of the devices flattened"]),
    "flat_dummy_deleted": ("fail", 1, ["row 1 of 2", "left end at (7.000, 0.000) um"]),
    "no_collector_metal": ("fail", 1, [
        "row 1 of 2", "cannot resolve", "(14.000, 0.000) um", "no Metal1 over 1 of its 1 collector contacts"]),
    "no_npn": ("fail", 1, ["no npn13G2 in error_amp"]),
    "other_npn_only": ("fail", 1, ["no npn13G2 in error_amp", "0.07 x 0.90 um emitter window"]),
    "missing_cell": ("fail", 1, ["cell error_amp not in"]),
    "garbage": ("fail", 1, ["cannot read GDS"]),
    "truncated": ("fail", 1, ["cannot read GDS"]),
    "missing_file": ("fail", 1, ["cannot read GDS"]),
}


def run_check(*arguments):
    result = subprocess.run([PYTHON, CHECK] + list(arguments), capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines(), result.stderr


def show(title, code, lines):
    print("{}: exit {}".format(title, code), flush=True)
    for line in lines:
        print("  " + line, flush=True)


class NpnRowCases(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="npn_rows_")
        print("\nwriting npn row cases to {}".format(cls.folder.name), flush=True)
        cls.paths = npn_rows_cases.write_cases(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check_case(self, name):
        outcome, count, words = EXPECTED[name]
        code, lines, errors = run_check(self.paths[name], "--cell", npn_rows_cases.CELL)
        show("case {}, expect {}".format(name, outcome), code, lines)
        text = "\n".join(lines)

        self.assertTrue(lines, "no output, stderr: " + errors)
        self.assertEqual(len(lines), count, text)
        if outcome == "pass":
            self.assertEqual(code, 0, text)
            self.assertTrue(lines[0].startswith("npn_rows: PASS"), text)
        else:
            self.assertEqual(code, 1, text)
            for line in lines:
                self.assertTrue(line.startswith("npn_rows: FAIL"), text)
        for word in words:
            self.assertIn(word, text)

    def test_cases_complete(self):
        print("case list: {} written, {} expected".format(len(self.paths), len(EXPECTED)), flush=True)
        self.assertEqual(sorted(self.paths), sorted(EXPECTED))

    def test_missing_arguments(self):
        code, lines, _ = run_check(self.paths["good"])
        show("missing --cell", code, lines)
        self.assertEqual(code, 1)
        self.assertTrue(lines and lines[0].startswith("npn_rows: FAIL"))

    def test_other_cell_name(self):
        code, lines, _ = run_check(self.paths["good"], "--cell", "ldo")
        show("good case with --cell ldo", code, lines)
        self.assertEqual(code, 1)
        self.assertIn("cell ldo not in", "\n".join(lines))


def add_case_test(name):
    def test(self):
        self.check_case(name)
    test.__name__ = "test_case_" + name
    setattr(NpnRowCases, test.__name__, test)


for case_name in EXPECTED:
    add_case_test(case_name)


class DrawnErrorAmp(unittest.TestCase):

    def test_error_amp(self):
        path = os.environ.get("CUNLINK_ERROR_AMP_GDS")
        if not path:
            print("\ndrawn error_amp: skipped, CUNLINK_ERROR_AMP_GDS is not set", flush=True)
            self.skipTest("CUNLINK_ERROR_AMP_GDS is not set, so the drawn error_amp is not checked")
        code, lines, errors = run_check(path, "--cell", "error_amp")
        show("\ndrawn error_amp {}".format(path), code, lines)
        self.assertEqual(code, 0, "\n".join(lines) + errors)
        self.assertEqual(len(lines), 1, "\n".join(lines))
        self.assertTrue(lines[0].startswith("npn_rows: PASS error_amp"), lines[0])


if __name__ == "__main__":
    unittest.main(verbosity=2)
