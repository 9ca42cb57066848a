###############################################################################
# test_merge_extracted.py  short tests of the finger merge
###############################################################################

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import merge_extracted  # noqa: E402

CASE = os.path.join(ROOT, "tests", "cases", "extracted_fingers.spice")
SCRIPT = os.path.join(ROOT, "layout", "merge_extracted.py")


def devices(text):
    found = {}
    for line in text:
        if line.startswith("XM"):
            words = line.split()
            params = dict(word.split("=", 1) for word in words[6:])
            found[(words[1], words[2], words[3], params["l"])] = params
    return found


class Merge(unittest.TestCase):
    def setUp(self):
        with open(CASE) as handle:
            self.text, self.count = merge_extracted.merge(handle.readlines())
        self.found = devices(self.text)

    def test_parallel_fingers_become_one_device(self):
        # the two L = 0.13 um fingers merge; the L = 0.35 um one and the dummy stay apart
        self.assertEqual(self.count, 3)
        pair = [p for k, p in self.found.items() if k[3] == "0.13u" and k[1] == "G"][0]
        self.assertEqual(pair["w"], "6u")
        self.assertEqual(pair["ng"], "2")

    def test_junctions_follow_a_swapped_finger(self):
        # X1 is drawn source-first: its 1p drain area belongs to S, so both sides sum to 1p
        key = [k for k in self.found if k[3] == "0.13u" and k[1] == "G"][0]
        pair = self.found[key]
        self.assertAlmostEqual(float(pair["ad"]), 1e-12, delta=1e-18)
        self.assertAlmostEqual(float(pair["as"]), 2e-12, delta=1e-18)
        self.assertAlmostEqual(float(pair["pd"]), 6e-6, delta=1e-12)

    def test_other_lines_are_kept(self):
        joined = "\n".join(self.text)
        self.assertIn("X4 D S cap_cmim l=4.3u w=4.3u", joined)
        self.assertIn("Cw1 D VSS 1.5e-15", joined)
        self.assertIn(".ends pairs", joined)

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            merge_extracted.merge(["X0 D G S VSS sg13_lv_nmos ad=junk pd=3u as=1p ps=6u w=3u l=0.13u\n"])

    def test_missing_parameter_fails(self):
        with self.assertRaises(ValueError):
            merge_extracted.merge(["X0 D G S VSS sg13_lv_nmos w=3u l=0.13u\n"])

    def test_missing_file_fails(self):
        out = os.path.join(tempfile.mkdtemp(), "out.spice")
        result = subprocess.run([sys.executable, SCRIPT, "/nonexistent/x.spice", out],
                                capture_output=True, text=True)
        self.assertNotEqual(result.returncode, 0)
        self.assertFalse(os.path.exists(out))


if __name__ == "__main__":
    unittest.main()
