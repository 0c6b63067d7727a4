# Wide-line space and latch-up check tests

import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

import kit_rules_cases  # noqa: E402

CHECK = os.path.join(ROOT, "checks", "kit_rules.py")
PYTHON = os.environ.get("PYTHON_EXE", sys.executable)

M1E = "'Min. space beside a line wider than 0.3 um, over a run of more than 1.0 um, is 0.22 um'"
MNE = "'Min. space beside a line wider than 0.39 um, over a run of more than 1.0 um, is 0.24 um'"
MNF = "'Min. space beside a line wider than 10.0 um, over a run of more than 10.0 um, is 0.6 um'"
LUB = "'Max. space from each part of N+Activ outside NWell to a substrate tie is 20.0 um'"
CLEAN = "tile: wide-line space on Metal1 to Metal5 and LU.b clean, "

# Rules in the order the check reports them
ORDER = ["M1.e", "M1.f"] + ["M{}.{}".format(level, kind) for level in range(2, 6) for kind in "ef"] + ["LU.b"]

# Expected outcome of each case, its number of output lines and the words
# its message must contain. Markers are the centres of the gap between the
# drawn lines, or of the part of N+ Activ beyond the tie reach.
EXPECTED = {
    "m3e_space_023": ("fail", 1, ["tile M3.e: 1 of " + MNE + " at (1.000, 0.615)"]),
    "m3e_space_024": ("pass", 1, [CLEAN + "0 N+Activ parts within 20.0 um of 0 substrate ties"]),
    "m3e_run_099": ("pass", 1, [CLEAN]),
    "m3e_run_100": ("pass", 1, [CLEAN]),
    "m3e_run_101": ("fail", 1, ["tile M3.e: 1 of " + MNE + " at (1.495, 0.615)"]),
    "m3e_narrow_038": ("pass", 1, [CLEAN]),
    "m3e_wide_below": ("fail", 1, ["tile M3.e: 1 of " + MNE + " at (1.000, 0.515)"]),
    "m3e_wide_above": ("fail", 1, ["tile M3.e: 1 of " + MNE + " at (1.000, 0.415)"]),
    "m3e_plates": ("fail", 1, ["tile M3.e: 1 of " + MNE + " at (3.505, 1.000)"]),
    "m3e_notch": ("fail", 1, ["tile M3.e: 1 of " + MNE + " at (0.615, 1.500)"]),
    "m1e_space_021": ("fail", 1, ["tile M1.e: 1 of " + M1E + " at (1.000, 0.415)"]),
    "m1e_space_022": ("pass", 1, [CLEAN]),
    "m1e_narrow_029": ("pass", 1, [CLEAN]),
    "m5f_space_059": ("fail", 1, ["tile M5.f: 1 of " + MNF + " at (5.100, 10.395)"]),
    "m5f_space_060": ("pass", 1, [CLEAN]),
    "m2e_five_pairs": ("fail", 1, [
        "tile M2.e: 5 of " + MNE + " at (1.000, 0.615), (4.000, 0.615), (7.000, 0.615) and 2 more"]),
    "two_rules": ("fail", 2, [
        "tile M1.e: 1 of " + M1E + " at (1.000, 0.415)", "tile M4.e: 1 of " + MNE + " at (6.000, 0.615)"]),
    "lub_axis_199": ("pass", 1, [CLEAN + "1 N+Activ parts within 20.0 um of 1 substrate ties"]),
    "lub_axis_201": ("fail", 1, ["tile LU.b: 1 of " + LUB + " at (21.050, 0.500)"]),
    "lub_long_strip": ("fail", 1, ["tile LU.b: 1 of " + LUB + " at (26.500, 0.500)"]),
    "lub_nwell_far": ("pass", 1, [CLEAN + "0 N+Activ parts within 20.0 um of 1 substrate ties"]),
    "lub_psd_in_nwell": ("fail", 1, ["tile LU.b: 1 of " + LUB + " at (5.500, 0.500)"]),
    "lub_no_tie": ("fail", 1, ["tile LU.b: 1 of " + LUB + " at (2.500, 0.500)"]),

    # The corner beyond the reach spans 14.084 to 14.200 um on each axis,
    # give or take the 1.5 nm by which the polygon falls short of the circle
    "lub_diagonal_201": ("fail", 1, ["tile LU.b: 1 of " + LUB + " at (14.14", ", 14.14"]),
    "lub_diagonal_199": ("pass", 1, [CLEAN + "1 N+Activ parts within 20.0 um of 1 substrate ties"]),

    "missing_cell": ("fail", 1, ["cell tile not in", "missing_cell.gds"]),
    "garbage": ("fail", 1, ["cannot read GDS", "garbage.gds"]),
    "truncated": ("fail", 1, ["cannot read GDS", "truncated.gds"]),
    "missing_file": ("fail", 1, ["cannot read GDS", "missing_file.gds"]),
    "rules_tighter": ("fail", 1, [
        "tile M3.e: 1 of 'Min. space beside a line wider than 0.39 um, over a run of more than 1.0 um, "
        "is 0.25 um' at (1.000, 0.620)"]),
    "rules_without_mn_e": ("fail", 1, ["rules_without_mn_e.json has no key drc_rules.Mn_e"]),
    "rules_text_value": ("fail", 1, ["key drc_rules.Mn_e_w", "rules_text_value.json", "'wide', not a positive number"]),
    "rules_zero_value": ("fail", 1, ["key drc_rules.Mn_e_cr", "rules_zero_value.json", "is 0, not a positive number"]),
    "rules_garbled": ("fail", 1, ["cannot read rules JSON", "rules_garbled.json"]),
    "rules_missing": ("fail", 1, ["cannot read rules JSON", "rules_missing.json"]),
}


def run_check(*arguments, environment=None):
    result = subprocess.run([PYTHON, CHECK] + list(arguments), capture_output=True, text=True, env=environment)
    return result.returncode, result.stdout.splitlines(), result.stderr


def show(title, code, lines):
    print("{}: exit {}".format(title, code), flush=True)
    for line in lines:
        print("  " + line, flush=True)


class KitRuleCases(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory(prefix="kit_rules_")
        print("\nwriting kit rule cases to {}".format(cls.folder.name), flush=True)
        cls.paths = kit_rules_cases.write_cases(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def check_case(self, name):
        outcome, count, words = EXPECTED[name]
        gds, rules = self.paths[name]
        arguments = [gds, "--cell", kit_rules_cases.CELL]
        if rules:
            arguments += ["--rules", rules]
        code, lines, errors = run_check(*arguments)
        show("case {}, expect {}".format(name, outcome), code, lines)
        text = "\n".join(lines)

        self.assertTrue(lines, "no output, stderr: " + errors)
        self.assertEqual(len(lines), count, text)
        if outcome == "pass":
            self.assertEqual(code, 0, text)
            self.assertTrue(lines[0].startswith("kit_rules: pass"), text)
        else:
            self.assertEqual(code, 1, text)
            for line in lines:
                self.assertTrue(line.startswith("kit_rules: FAIL"), text)
        for word in words:
            self.assertIn(word, text)

        # Require the rules in report order
        found = [match.group(1) for line in lines for match in [re.match(r"kit_rules: FAIL \S+ (\S+):", line)] if match]
        self.assertEqual(found, sorted(found, key=ORDER.index), text)

    def test_cases_complete(self):
        print("case list: {} written, {} expected".format(len(self.paths), len(EXPECTED)), flush=True)
        self.assertEqual(sorted(self.paths), sorted(EXPECTED))

    def test_missing_arguments(self):
        code, lines, _ = run_check(self.paths["m3e_space_024"][0])
        show("missing --cell", code, lines)
        self.assertEqual(code, 1)
        self.assertEqual(len(lines), 1)
        self.assertTrue(lines[0].startswith("kit_rules: FAIL"))
        self.assertIn("--cell", lines[0])

    def test_unknown_option(self):
        code, lines, _ = run_check(self.paths["m3e_space_024"][0], "--cell", "tile", "--deck", "x")
        show("unknown option --deck", code, lines)
        self.assertEqual(code, 1)
        self.assertEqual(len(lines), 1)
        self.assertTrue(lines[0].startswith("kit_rules: FAIL"))
        self.assertIn("--deck", lines[0])

    def test_no_pdk_root(self):
        environment = dict(os.environ)
        environment.pop("PDK_ROOT", None)
        code, lines, _ = run_check(self.paths["m3e_space_024"][0], "--cell", "tile", environment=environment)
        show("PDK_ROOT unset, no --rules", code, lines)
        self.assertEqual(code, 1)
        self.assertEqual(lines, ["kit_rules: FAIL PDK_ROOT is not set and no --rules file is given"])

    def test_wrong_pdk_root(self):
        environment = dict(os.environ, PDK_ROOT=os.path.join(self.folder.name, "nokit"))
        code, lines, _ = run_check(self.paths["m3e_space_024"][0], "--cell", "tile", environment=environment)
        show("PDK_ROOT names nokit", code, lines)
        self.assertEqual(code, 1)
        self.assertEqual(len(lines), 1)
        self.assertIn("cannot read rules JSON", lines[0])
        self.assertIn(os.path.join("nokit", "ihp-sg13g2"), lines[0])


def add_case_test(name):
    def test(self):
        self.check_case(name)
    test.__name__ = "test_case_" + name
    setattr(KitRuleCases, test.__name__, test)


for case_name in EXPECTED:
    add_case_test(case_name)


if __name__ == "__main__":
    unittest.main(verbosity=2)
