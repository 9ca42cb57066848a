# =============================================================================
# test_vco_model.py  the behavioural model, its search and its fit
# =============================================================================

import math
import os
import re
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import vco_model as vm
from model.blockrun import Reading, Segment, _pwl, schedule
from model.fit import FitError, solve

NOMINAL = vm.Params(temp=27.0, vdd0=1.20, c_fix=451e-15, g=-5e11, dc0=10e-15, dc1=22e-15,
                    dc2=46e-15, dc3=94e-15, a1=-33e-15, a2=10e-15, c_vdd=2e-15, m_core=9.98)


class Coil(unittest.TestCase):
    def test_constants_follow_the_coil_model(self):
        with open(os.path.join(ROOT, "spice", "coil.spice")) as f:
            text = f.read()
        lp = float(re.search(r"^Lp\s+\S+\s+\S+\s+([\d.]+)n", text, re.M).group(1)) * 1e-9
        k = float(re.search(r"^Kpn\s+\S+\s+\S+\s+([\d.]+)", text, re.M).group(1))
        rp = float(re.search(r"^Rp\s+\S+\s+\S+\s+([\d.]+)", text, re.M).group(1))
        self.assertAlmostEqual(vm.L_HALF, lp, places=15)
        self.assertAlmostEqual(vm.K_COIL, k)
        self.assertAlmostEqual(vm.R27, 2 * rp)

    def test_lossless_limit_and_loss_lowers_the_frequency(self):
        c = 527e-15
        lc = 1 / (2 * math.pi * math.sqrt(vm.L_DIFF * c))
        f = vm.freq_from_c(c, 27.0)
        self.assertLess(f, lc)
        self.assertAlmostEqual(f / lc, math.sqrt(1 - vm.R27 ** 2 * c / vm.L_DIFF), places=12)
        # hotter copper, more loss, lower frequency
        self.assertLess(vm.freq_from_c(c, 85.0), f)

    def test_capacitance_from_frequency_is_the_inverse(self):
        for f in (4.4e9, 4.9e9, 5.6e9):
            for temp in (-40.0, 27.0, 85.0):
                self.assertAlmostEqual(vm.freq_from_c(vm.c_from_freq(f, temp), temp) / f, 1.0,
                                       places=12)


class Tank(unittest.TestCase):
    def test_more_code_lower_frequency(self):
        f = [vm.freq(NOMINAL, c) for c in range(16)]
        self.assertTrue(all(a > b for a, b in zip(f, f[1:])))

    def test_tuning_raises_the_frequency(self):
        self.assertGreater(vm.freq(NOMINAL, 7, 1.0), vm.freq(NOMINAL, 7, 0.2))

    def test_compression_and_its_inverse(self):
        s = 150e-15
        self.assertLess(vm.compressed(NOMINAL, s), s)
        self.assertAlmostEqual(vm.uncompressed(NOMINAL, vm.compressed(NOMINAL, s)) / s, 1.0,
                               places=12)

    def test_code_out_of_range(self):
        with self.assertRaises(ValueError):
            vm.capacitance(NOMINAL, 16)

    def test_interpolation_in_temperature(self):
        cold = vm.replace(NOMINAL, temp=-40.0, c_fix=450e-15)
        hot = vm.replace(NOMINAL, temp=85.0, c_fix=460e-15)
        mid = vm.interpolate(cold, hot, 22.5)
        self.assertAlmostEqual(mid.c_fix, 455e-15, places=20)
        self.assertEqual(mid.temp, 22.5)
        with self.assertRaises(ValueError):
            vm.interpolate(cold, cold, 0.0)


class Search(unittest.TestCase):
    def test_count_rounds_and_saturates(self):
        self.assertEqual(vm.count(4.90e9), 196)
        self.assertEqual(vm.count(4.9124e9), 196)
        self.assertEqual(vm.count(4.9126e9), 197)
        self.assertEqual(vm.count(9e9), 255)

    def test_sar_then_neighbour(self):
        # 214 - 2 a code: 4.90 GHz between codes 8 (198) and 9 (196)
        counts = [214 - 2 * c for c in range(16)]
        code, n, windows = vm.search(counts)
        self.assertEqual((code, n), (9, 196))
        self.assertEqual([w[0] for w in windows][:4], [8, 12, 10, 9])

    def test_neighbour_nearer(self):
        # the SAR ends at c = 7 (count 198); c + 1 = 8 counts 195, nearer
        counts = [212 - 2 * c for c in range(8)] + [195 - 2 * (c - 8) for c in range(8, 16)]
        code, n, _ = vm.search(counts)
        self.assertEqual((code, n), (8, 195))

    def test_tie_keeps_c(self):
        counts = [211 - 2 * c for c in range(16)]       # 7: 197, 8: 195
        self.assertEqual(vm.search(counts)[:2], (7, 197))

    def test_band_ends(self):
        self.assertEqual(vm.search([230] * 16)[0], 15)
        self.assertEqual(vm.search([150] * 16)[0], 0)

    def test_calibrate_lands_within_a_step(self):
        code, n, f = vm.calibrate(NOMINAL)
        self.assertLess(abs(f - 4.90e9), 40e6)
        self.assertEqual(n, vm.count(f))


class Fit(unittest.TestCase):
    def readings(self, p, codes):
        return [Reading(Segment(c, vt, dv, 1.0, 1.0), vm.freq(p, c, vt, p.vdd0 + dv),
                        p.m_core * vm.I_REF, 1.4) for c, vt, dv in codes]

    def test_fit_recovers_known_parameters(self):
        codes = [(c, 0.6, 0.0) for c in (0, 8, 12, 14, 15, 1, 3, 7)]
        codes += [(15, 0.2, 0.0), (15, 1.0, 0.0), (15, 0.6, 0.06)]
        p = solve(self.readings(NOMINAL, codes), 27.0, 1.20)
        for name in ("c_fix", "dc0", "dc1", "dc2", "dc3", "a1", "a2", "c_vdd"):
            self.assertAlmostEqual(getattr(p, name) / getattr(NOMINAL, name), 1.0, places=4,
                                   msg=name)
        self.assertAlmostEqual(p.g / NOMINAL.g, 1.0, places=3)
        self.assertAlmostEqual(p.m_core, NOMINAL.m_core, places=9)
        for c in range(16):
            self.assertAlmostEqual(vm.freq(p, c) / vm.freq(NOMINAL, c), 1.0, places=8)

    def test_too_few_bank_codes_fail(self):
        with self.assertRaises(FitError):
            solve(self.readings(NOMINAL, [(0, 0.6, 0.0), (15, 0.6, 0.0)]), 27.0, 1.20)


class Deck(unittest.TestCase):
    def test_schedule_and_pwl(self):
        segs = [Segment(0, 0.6, 0.0, 24.0, 4.0), Segment(8, 0.6, 0.0, 18.0, 4.0)]
        starts, end = schedule(segs)
        self.assertAlmostEqual(starts[1], 28e-9)
        self.assertAlmostEqual(end, 50e-9)
        text = _pwl([(0.0, 0.0), (28e-9, 1.2)])
        self.assertTrue(text.startswith("PWL(0 0 2.800000e-08 0 2.810000e-08 1.2"))


if __name__ == "__main__":
    unittest.main()
