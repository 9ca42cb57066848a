###############################################################################
# test_scripts.py  short tests of the measurement and record scripts
###############################################################################
"""Short tests of the project's own measurement and record code (benches/pnoise.py,
scripts/search_record.py): known answers, both orders, and garbled or missing input."""
import io
import os
import sys
import unittest
from contextlib import redirect_stdout

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "scripts"))

import pnoise  # noqa: E402
import search_record  # noqa: E402


def case(name):
    return os.path.join(HERE, "cases", name)


class Leeson(unittest.TestCase):
    def test_known_answer(self):
        # 1e-22 A^2/Hz x 1000^2 ohm^2 / 1 V^2 x (5 GHz / (2 x 10 x 1 MHz))^2 = 6.25e-12 -> -112.04
        self.assertAlmostEqual(pnoise.leeson_dbc_hz(1e-22, 1e3, 1.0, 5e9, 10.0, 1e6),
                               -112.041, places=2)

    def test_scaling_catches_factors_of_two(self):
        base = pnoise.leeson_dbc_hz(1e-22, 1e3, 1.0, 5e9, 10.0, 1e6)
        # twice the amplitude: 6 dB less; twice the offset: 6 dB less; twice Q: 6 dB less
        self.assertAlmostEqual(pnoise.leeson_dbc_hz(1e-22, 1e3, 2.0, 5e9, 10.0, 1e6), base - 6.021, places=2)
        self.assertAlmostEqual(pnoise.leeson_dbc_hz(1e-22, 1e3, 1.0, 5e9, 10.0, 2e6), base - 6.021, places=2)
        self.assertAlmostEqual(pnoise.leeson_dbc_hz(1e-22, 1e3, 1.0, 5e9, 20.0, 1e6), base - 6.021, places=2)
        # twice the noise: 3 dB more
        self.assertAlmostEqual(pnoise.leeson_dbc_hz(2e-22, 1e3, 1.0, 5e9, 10.0, 1e6), base + 3.010, places=2)

    def test_figure_found_once_or_fails(self):
        self.assertEqual(pnoise.figure("f0 = 4.9e9\n", "f0"), 4.9e9)
        with self.assertRaises(SystemExit):
            pnoise.figure("v0 = 1.2\n", "f0")          # missing
        with self.assertRaises(SystemExit):
            pnoise.figure("f0 = 1\nf0 = 2\n", "f0")    # twice
        with self.assertRaises(SystemExit):
            pnoise.figure("f0 = nan\n", "f0")          # not a number


class SearchRecord(unittest.TestCase):
    def test_complete_log(self):
        with open(case("search_log_complete.txt")) as f:
            windows, done, figures, cpu = search_record.parse(f.read())
        self.assertEqual([w[1] for w in windows], ["1000", "1100", "1010", "1001", "1000"])
        self.assertEqual([w[2] for w in windows], [197, 191, 194, 195, 197])
        self.assertEqual(done, (4122.1, "1000", 197))
        self.assertEqual(figures["count"], 197)
        self.assertAlmostEqual(cpu, 15000.5)

    def test_reused_final_count(self):
        # the cheaper search: four windows, DONE on the count already taken at 1000
        with open(case("search_log_reuse.txt")) as f:
            windows, done, figures, cpu = search_record.parse(f.read())
        self.assertEqual([w[1] for w in windows], ["1000", "1100", "1010", "1001"])
        self.assertEqual([w[2] for w in windows], [197, 191, 194, 195])
        self.assertEqual(done, (3282.1, "1000", 197))
        self.assertIsNone(cpu)
        out = io.StringIO()
        with redirect_stdout(out):
            search_record.main(["x", case("search_log_reuse.txt"), "test", "3456.7"])
        self.assertIn("taken at band 1000 at 842.1 ns, reused", out.getvalue())
        self.assertIn("CPU time: 3457 s", out.getvalue())
        self.assertNotIn("incomplete", out.getvalue())

    def test_final_window_is_not_called_reused(self):
        out = io.StringIO()
        with redirect_stdout(out):
            search_record.main(["x", case("search_log_complete.txt"), "test"])
        self.assertNotIn("reused", out.getvalue())
        self.assertIn("CPU time: 15000 s", out.getvalue())

    def test_garbled_cpu_time_fails(self):
        with self.assertRaises(SystemExit):
            search_record.main(["x", case("search_log_reuse.txt"), "test", "12 min"])

    def test_stopped_log_is_recorded_as_incomplete(self):
        out = io.StringIO()
        with redirect_stdout(out):
            search_record.main(["x", case("search_log_stopped.txt"), "test"])
        self.assertIn("DONE did not rise", out.getvalue())
        self.assertIn("incomplete", out.getvalue())

    def test_garbled_figure_fails(self):
        with self.assertRaises(SystemExit):
            search_record.main(["x", case("search_log_garbled.txt"), "test"])

    def test_no_window_fails(self):
        with self.assertRaises(SystemExit):
            search_record.main(["x", os.devnull, "test"])


if __name__ == "__main__":
    unittest.main()
