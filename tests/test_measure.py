# =============================================================================
# test_measure.py  known answers for the transient measurements
# =============================================================================

import math
import os
import sys
import tempfile
import unittest

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))

from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

F0 = 4.9e9
STEP = 0.7e-12


def case(name):
    return os.path.join(HERE, "cases", name)


def transient_grid(stop, seed=1):
    # fixed 0.7 ps steps, with 40 of them cut short as at breakpoints and rejected steps
    rng = np.random.default_rng(seed)
    steps = np.full(int(round(stop / STEP)), STEP)
    cut = rng.choice(steps.size, 40, replace=False)
    steps[cut] *= rng.uniform(0.05, 0.9, cut.size)
    return np.concatenate(([0.0], np.cumsum(steps)))


def pulse_train(t, period=1e-9):
    # -1 V, up through 0 V at 0.15 ns, +1 V from 0.2 to 0.3 ns, down through 0 V at 0.35 ns
    phase = np.mod(t, period) / period
    return np.interp(phase, [0.0, 0.1, 0.2, 0.3, 0.4, 1.0], [-1, -1, 1, 1, -1, -1])


def write_wrdata(path, columns, header=None):
    with open(path, "w") as handle:
        if header:
            handle.write("".join(f" {name:<15}" for name in header) + "\n")
        for row in zip(*columns):
            handle.write("".join(f" {value: .8e}" for value in row) + " \n")


# ==== crossings and frequency ================================================

class Frequency(unittest.TestCase):
    def test_uneven_sine_to_10_ppm(self):
        t = transient_grid(41e-9)
        v = 0.9 * np.sin(2 * math.pi * F0 * t + 0.3)
        for edge in ("rise", "fall"):
            f = measure.frequency(t, v, t_from=18e-9, edge=edge)
            self.assertLess(abs(f / F0 - 1), 10e-6, edge)

    def test_interval_without_whole_cycles(self):
        t = transient_grid(12e-9, seed=2)
        v = np.sin(2 * math.pi * F0 * t + 1.1)
        t_from, t_to = 1.03e-9, 9.71e-9
        count = len(measure.crossings(t, v, 0.0, "rise", t_from, t_to))
        self.assertGreater(abs(count / (t_to - t_from) / F0 - 1), 0.01)
        f = measure.frequency(t, v, t_from, t_to)
        self.assertLess(abs(f / F0 - 1), 10e-6)

    def test_rise_and_fall_differ_on_a_20_percent_duty_cycle(self):
        t = np.linspace(0, 5e-9, 501)
        v = pulse_train(t)
        rise = measure.crossings(t, v, edge="rise")
        fall = measure.crossings(t, v, edge="fall")
        np.testing.assert_allclose(rise, 0.15e-9 + 1e-9 * np.arange(5), rtol=0, atol=1e-18)
        np.testing.assert_allclose(fall, 0.35e-9 + 1e-9 * np.arange(5), rtol=0, atol=1e-18)
        high = measure.crossings(t, v, level=0.5, edge="rise", t_from=1e-9, t_to=2e-9)
        self.assertAlmostEqual(high[0] / 1.175e-9, 1.0, places=12)
        self.assertEqual(len(high), 1)
        self.assertAlmostEqual(measure.frequency(t, v, edge="fall") / 1e9, 1.0, places=9)

    def test_bad_input_fails(self):
        t = np.linspace(0, 2e-9, 201)
        v = np.sin(2 * math.pi * F0 * t)
        with self.assertRaises(MeasureError):
            measure.crossings(t, v, edge="up")
        with self.assertRaises(MeasureError):
            measure.crossings(t[::-1], v)
        with self.assertRaises(MeasureError):
            measure.crossings(t, v[:-1])
        with self.assertRaises(MeasureError):
            measure.crossings(t, np.where(t > 1e-9, np.nan, v))
        with self.assertRaises(MeasureError):
            measure.crossings(t, v, t_from=1.5e-9, t_to=1e-9)
        with self.assertRaises(MeasureError):
            measure.crossings([], [])
        with self.assertRaises(MeasureError):
            measure.frequency(t, v, t_to=0.4e-9)     # two rising crossings
        with self.assertRaises(MeasureError):
            measure.frequency(t, np.full(t.size, 0.3))


# ==== swing, envelope and settling ===========================================

class Swing(unittest.TestCase):
    def test_sine_with_offset(self):
        t = transient_grid(5e-9, seed=3)
        v = 0.3 + 0.8 * np.sin(2 * math.pi * F0 * t)
        self.assertAlmostEqual(measure.peak_swing(t, v) / 0.8, 1.0, places=4)

    def test_interval(self):
        t = transient_grid(10e-9, seed=4)
        v = np.where(t < 5e-9, 0.5, 0.8) * np.sin(2 * math.pi * F0 * t)
        self.assertAlmostEqual(measure.peak_swing(t, v, t_to=4.9e-9) / 0.5, 1.0, places=4)
        self.assertAlmostEqual(measure.peak_swing(t, v, t_from=5.1e-9) / 0.8, 1.0, places=4)
        with self.assertRaises(MeasureError):
            measure.peak_swing(t, v, t_from=11e-9, t_to=12e-9)

    def test_envelope_of_a_steady_sine(self):
        t = transient_grid(5e-9, seed=5)
        v = 0.7 * np.sin(2 * math.pi * F0 * t + 0.5)
        cycles = measure.envelope(t, v)
        rise = measure.crossings(t, v)
        self.assertEqual(len(cycles), len(rise) - 1)
        mids = np.array([mid for mid, _ in cycles])
        np.testing.assert_allclose(np.diff(mids), 1 / F0, rtol=1e-4)
        np.testing.assert_allclose([amplitude for _, amplitude in cycles], 0.7, rtol=2e-4)
        with self.assertRaises(MeasureError):
            measure.envelope(t, v, t_to=0.2e-9)


class Settling(unittest.TestCase):
    TAU = 10e-9

    def growth(self, t0=0.0):
        t = t0 + np.linspace(0, 100e-9, 501)
        return t, 1 - np.exp(-(t - t0) / self.TAU)

    def test_closed_form(self):
        t, a = self.growth()
        # linear interpolation between points 0.2 ns apart: 10 ppm of error
        self.assertAlmostEqual(measure.settling_time(t, a, 0.0, final=1.0) / (self.TAU * math.log(10)),
                               1.0, places=4)
        self.assertAlmostEqual(measure.settling_time(t, a, 0.0, tol=0.02, final=1.0)
                               / (self.TAU * math.log(50)), 1.0, places=4)
        self.assertAlmostEqual(measure.settling_time(t, a, 0.0) / (self.TAU * math.log(10)),
                               1.0, places=3)

    def test_counted_from_t0(self):
        t, a = self.growth(t0=5e-9)
        settle = measure.settling_time(t, a, 5e-9, final=1.0)
        self.assertAlmostEqual(settle / (self.TAU * math.log(10)), 1.0, places=4)
        # already settled at t0: bounded by the first point at or after it
        self.assertAlmostEqual(measure.settling_time(t, a, 60e-9, final=1.0), 0.0, places=15)

    def test_envelope_of_a_starting_sine(self):
        tau = 5e-9
        t = transient_grid(60e-9, seed=6)
        v = (1 - np.exp(-t / tau)) * np.sin(2 * math.pi * F0 * t)
        t_env, a_env = zip(*measure.envelope(t, v))
        self.assertAlmostEqual(measure.settling_time(t_env, a_env, 0.0) / (tau * math.log(10)),
                               1.0, places=2)

    def test_never_settles(self):
        t = np.linspace(0, 100e-9, 501)
        with self.assertRaises(MeasureError):
            measure.settling_time(t, np.exp(t / 20e-9), 0.0)
        with self.assertRaises(MeasureError):
            measure.settling_time(t, 1 + 0.3 * np.cos(2 * math.pi * t / 25e-9), 0.0)
        _, a = self.growth()
        with self.assertRaises(MeasureError):
            measure.settling_time(t, a, 0.0, final=2.0)

    def test_bad_input_fails(self):
        t, a = self.growth()
        with self.assertRaises(MeasureError):
            measure.settling_time(t[:4], a[:4], 0.0)
        with self.assertRaises(MeasureError):
            measure.settling_time(t, a, 100e-9)
        with self.assertRaises(MeasureError):
            measure.settling_time(t, a, 0.0, final=0.0)
        with self.assertRaises(MeasureError):
            measure.settling_time(t, a, 0.0, tol=0.0)


# ==== figures over corners ===================================================

class Worst(unittest.TestCase):
    FIGURES = {"tt": 1.0, "ss": 3.0, "ff": -2.0}

    def both_orders(self, sense, label):
        forward = dict(self.FIGURES)
        backward = dict(reversed(list(self.FIGURES.items())))
        for figures in (forward, backward):
            self.assertEqual(measure.worst(figures, sense), (label, self.FIGURES[label]))

    def test_every_sense_in_both_orders(self):
        self.both_orders("max", "ss")
        self.both_orders("min", "ff")
        self.both_orders(("far", -1.5), "ss")
        self.both_orders(("far", 2.5), "ff")

    def test_ties_keep_the_first(self):
        self.assertEqual(measure.worst({"a": 1.0, "b": 1.0}, "max")[0], "a")
        self.assertEqual(measure.worst({"b": 1.0, "a": 1.0}, "min")[0], "b")
        self.assertEqual(measure.worst({"b": 1.0, "a": -1.0}, ("far", 0.0))[0], "b")

    def test_bad_input_fails(self):
        with self.assertRaises(MeasureError):
            measure.worst({}, "max")
        with self.assertRaises(MeasureError):
            measure.worst(self.FIGURES, "largest")
        with self.assertRaises(MeasureError):
            measure.worst(self.FIGURES, ("near", 1.0))
        with self.assertRaises(MeasureError):
            measure.worst({"tt": 1.0, "ss": float("nan")}, "max")


class PercentError(unittest.TestCase):
    def test_sign_and_scale(self):
        self.assertAlmostEqual(measure.pct_error(4.949, 4.9), 1.0, places=9)
        self.assertAlmostEqual(measure.pct_error(4.851, 4.9), -1.0, places=9)
        self.assertAlmostEqual(measure.pct_error(-3.0, -2.0), 50.0, places=9)

    def test_bad_input_fails(self):
        with self.assertRaises(MeasureError):
            measure.pct_error(1.0, 0.0)
        with self.assertRaises(MeasureError):
            measure.pct_error(float("nan"), 1.0)


# ==== ngspice wrdata files ===================================================

class WrData(unittest.TestCase):
    TIME = [0.0, 1e-12, 2.5e-12, 3e-12]
    TP = [0.6, 0.7, 0.9, 1.1]
    TN = [0.6, 0.5, 0.3, 0.1]

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def assert_read(self, path):
        data = measure.read_wrdata(path, ["v(tp)", "v(tn)"])
        self.assertEqual(list(data), ["time", "v(tp)", "v(tn)"])
        np.testing.assert_allclose(data["time"], self.TIME, rtol=1e-8)
        np.testing.assert_allclose(data["v(tp)"], self.TP, rtol=1e-8)
        np.testing.assert_allclose(data["v(tn)"], self.TN, rtol=1e-8)

    def test_pairs_and_single_scale(self):
        write_wrdata(self.path("pairs"), [self.TIME, self.TP, self.TIME, self.TN])
        write_wrdata(self.path("single"), [self.TIME, self.TP, self.TN])
        write_wrdata(self.path("named"), [self.TIME, self.TP, self.TIME, self.TN],
                     ["time", "v(tp)", "time", "v(tn)"])
        write_wrdata(self.path("single_named"), [self.TIME, self.TP, self.TN],
                     ["time", "v(tp)", "v(tn)"])
        for name, layout in (("pairs", "pairs"), ("single", "single"),
                             ("named", "pairs"), ("single_named", "single")):
            self.assertEqual(measure.wrdata_layout(self.path(name), ["v(tp)", "v(tn)"]), layout)
            self.assert_read(self.path(name))

    def test_written_files_that_fail(self):
        bad = {
            "empty": ([], None),
            "header_only": ([[], [], []], ["time", "v(tp)", "v(tn)"]),
            "one_row": ([[0.0], [0.6], [0.6]], None),
            "time_back": ([[0.0, 2e-12, 1e-12, 3e-12], self.TP, self.TN], None),
            "scales_differ": ([self.TIME, self.TP, [0.0, 1e-12, 2e-12, 3e-12], self.TN], None),
            "nan": ([self.TIME, self.TP, [0.6, float("nan"), 0.3, 0.1]], None),
            "swapped": ([self.TIME, self.TN, self.TP], ["time", "v(tn)", "v(tp)"]),
            "header_short": ([self.TIME, self.TP, self.TN], ["time", "v(tp)"]),
            "columns": ([self.TIME, self.TP, self.TN, self.TN], None),
        }
        for name, (columns, header) in bad.items():
            write_wrdata(self.path(name), columns, header)
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.read_wrdata(self.path(name), ["v(tp)", "v(tn)"])
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.path("missing"), ["v(tp)", "v(tn)"])
        with self.assertRaises(MeasureError):
            measure.read_wrdata(self.path("pairs"), ["v(tp)", "v(tp)"])

    def test_case_files(self):
        names = ["vd", "icore"]
        self.assertEqual(measure.wrdata_layout(case("measure_good.txt"), names), "single")
        data = measure.read_wrdata(case("measure_good.txt"), names)
        self.assertEqual(len(data["time"]), 7)
        self.assertAlmostEqual(data["icore"][3], 3.05e-3, places=12)
        self.assertAlmostEqual(measure.crossings(data["time"], data["vd"])[0], 1.5e-10, places=20)
        self.assertAlmostEqual(measure.crossings(data["time"], data["vd"], edge="fall")[0],
                               4.25e-10, places=20)
        for name in ("measure_garbled.txt", "measure_truncated.txt", "measure_columns.txt"):
            with self.subTest(name), self.assertRaises(MeasureError):
                measure.read_wrdata(case(name), names)


if __name__ == "__main__":
    unittest.main()
