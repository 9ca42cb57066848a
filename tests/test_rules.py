###############################################################################
# test_rules.py  short tests of the tie-distance and wide-metal script
###############################################################################

import os
import subprocess
import sys
import tempfile
import unittest

import klayout.db as db

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import rules  # noqa: E402

SCRIPT = os.path.join(ROOT, "layout", "rules.py")


def um(value):
    return int(round(value * 1000))


class Sketch:
    """A one-cell layout drawn by the test itself."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("sketch")

    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))

    def n_plus(self, x, y):
        self.box(rules.ACTIV, x, y, x + 1.0, y + 1.0)

    def tie(self, x, y):
        self.box(rules.ACTIV, x, y, x + 1.0, y + 1.0)
        self.box(rules.PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)

    def save(self, folder, name):
        path = os.path.join(folder, name)
        self.layout.write(path)
        return path


def counts(path):
    return {name: count for name, count, _ in rules.check(path)}


class LatchUpDistance(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def test_inside_20_um_is_clean(self):
        s = Sketch()
        s.tie(0, 0)
        s.n_plus(19.5, 0)             # its far edge is 19.5 um from the tie
        found = counts(s.save(self.folder, "near.gds"))
        self.assertEqual(found["LU.b"], 0)

    def test_just_past_20_um_fails(self):
        s = Sketch()
        s.tie(0, 0)
        s.n_plus(21.3, 0)             # 20.3 um from the tie
        self.assertEqual(counts(s.save(self.folder, "far.gds"))["LU.b"], 1)

    def test_active_in_an_nwell_is_not_n_plus(self):
        s = Sketch()
        s.tie(0, 0)
        s.n_plus(40.0, 0)
        s.box(rules.NWELL, 39.0, -1.0, 42.0, 2.0)
        self.assertEqual(counts(s.save(self.folder, "well.gds"))["LU.b"], 0)

    def test_a_tie_inside_an_nwell_ties_nothing(self):
        s = Sketch()
        s.tie(0, 0)
        s.box(rules.NWELL, -1.0, -1.0, 2.0, 2.0)
        s.n_plus(5.0, 0)
        self.assertEqual(counts(s.save(self.folder, "welltie.gds"))["LU.b"], 1)


class WideMetalSpacing(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.mkdtemp()

    def pair(self, layer, width, run, space, neighbour=0.2):
        s = Sketch()
        s.box(layer, 0, 0, run, width)
        s.box(layer, 0, width + space, run, width + space + neighbour)
        return counts(s.save(self.folder, f"pair_{layer[0]}_{width}_{run}_{space}.gds"))

    def test_metal1_at_the_limit_is_clean(self):
        self.assertEqual(self.pair(rules.METAL["Metal1"], 0.5, 2.0, 0.22)["M1.e"], 0)

    def test_metal1_just_under_the_limit_fails(self):
        self.assertEqual(self.pair(rules.METAL["Metal1"], 0.5, 2.0, 0.21)["M1.e"], 1)

    def test_metal1_short_run_is_exempt(self):
        self.assertEqual(self.pair(rules.METAL["Metal1"], 0.5, 0.9, 0.21)["M1.e"], 0)

    def test_metal1_narrow_line_is_exempt(self):
        self.assertEqual(self.pair(rules.METAL["Metal1"], 0.29, 2.0, 0.21)["M1.e"], 0)

    def test_metal1_very_wide_line(self):
        self.assertEqual(self.pair(rules.METAL["Metal1"], 11.0, 12.0, 0.58)["M1.f"], 1)
        self.assertEqual(self.pair(rules.METAL["Metal1"], 11.0, 12.0, 0.60)["M1.f"], 0)

    def test_metal2_to_metal5(self):
        for name in ("Metal2", "Metal3", "Metal4", "Metal5"):
            rule = "M" + name[-1] + ".e"
            with self.subTest(layer=name):
                self.assertEqual(self.pair(rules.METAL[name], 0.4, 2.0, 0.23)[rule], 1)
                self.assertEqual(self.pair(rules.METAL[name], 0.4, 2.0, 0.24)[rule], 0)
                self.assertEqual(self.pair(rules.METAL[name], 0.38, 2.0, 0.23)[rule], 0)

    def test_metal3_very_wide_line(self):
        self.assertEqual(self.pair(rules.METAL["Metal3"], 10.5, 11.0, 0.55)["M3.f"], 1)
        self.assertEqual(self.pair(rules.METAL["Metal3"], 10.5, 9.5, 0.55)["M3.f"], 0)

    def test_top_metal2(self):
        layer = rules.METAL["TopMetal2"]
        self.assertEqual(self.pair(layer, 6.0, 60.0, 4.9, 2.0)["TM2.bR"], 1)
        self.assertEqual(self.pair(layer, 6.0, 60.0, 5.0, 2.0)["TM2.bR"], 0)
        self.assertEqual(self.pair(layer, 6.0, 45.0, 4.9, 2.0)["TM2.bR"], 0)

    def test_rule_on_one_layer_only(self):
        found = self.pair(rules.METAL["Metal2"], 0.5, 2.0, 0.21)
        self.assertEqual(found["M2.e"], 1)
        self.assertEqual(found["M1.e"] + found["M3.e"], 0)


class BadInput(unittest.TestCase):
    def run_script(self, path):
        return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)

    def test_missing_file_fails(self):
        result = self.run_script(os.path.join(tempfile.mkdtemp(), "absent.gds"))
        self.assertEqual(result.returncode, 2)
        self.assertNotIn("rules: 0 violations", result.stdout)

    def test_garbled_file_fails(self):
        path = os.path.join(tempfile.mkdtemp(), "garbled.gds")
        with open(path, "w") as handle:
            handle.write("this is no GDS stream\n")
        self.assertEqual(self.run_script(path).returncode, 2)

    def test_violation_exits_non_zero(self):
        s = Sketch()
        s.tie(0, 0)
        s.n_plus(30.0, 0)
        result = self.run_script(s.save(tempfile.mkdtemp(), "bad.gds"))
        self.assertEqual(result.returncode, 1)
        self.assertIn("rules: 1 violations", result.stdout)

    def test_clean_file_exits_zero(self):
        s = Sketch()
        s.tie(0, 0)
        s.n_plus(3.0, 0)
        result = self.run_script(s.save(tempfile.mkdtemp(), "good.gds"))
        self.assertEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
