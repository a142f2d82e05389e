"""Tests of the model bench's measurements on signals with known answers."""

import math
import pathlib
import sys
import tempfile
import unittest

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2] / "model"))

import measure  # noqa: E402


class ReadValues(unittest.TestCase):
    def test_reads_printed_values(self):
        text = "gain_mid = 9.7247045279e+03\nloop_3db            =  5.106719e+07\nc_input = 2.2e-13,0.0e+00\n"
        values = measure.read_values(text, ["gain_mid", "loop_3db", "c_input"])
        self.assertEqual(values["gain_mid"], 9724.7045279)
        self.assertEqual(values["loop_3db"], 5.106719e7)
        self.assertEqual(values["c_input"], 2.2e-13)

    def test_missing_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_values("gain_mid = 1\n", ["gain_mid", "gain_low"])

    def test_garbled_value_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.read_values("gain_mid = 1.2.3\n", ["gain_mid"])
        with self.assertRaises(measure.MeasureError):
            measure.read_values("gain_mid = 1.0,3.0\n", ["gain_mid"])

    def test_waveform_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "wave.dat"
            path.write_text("".join(f" {t:.3e} {2 * t:.3e}\n" for t in np.arange(20) * 1e-9))
            time, value = measure.read_waveform(path)
            self.assertAlmostEqual(value[5], 10e-9)
            path.write_text("0 1\n1 2\nhello\n")
            with self.assertRaises(measure.MeasureError):
                measure.read_waveform(path)
            with self.assertRaises(measure.MeasureError):
                measure.read_waveform(pathlib.Path(folder) / "none.dat")


def ramp(step, rate, length=90e-9, points=9001):
    time = np.linspace(0, length, points)
    value = np.sign(step) * np.minimum(rate * time, 0.8 * abs(step))
    return time, value


class StepResponse(unittest.TestCase):
    def test_slew_rate_each_way(self):
        for step, rate in ((1.0, 20e6), (-1.0, 12e6)):
            time, value = ramp(step, rate)
            self.assertAlmostEqual(measure.slew_rate(time, value, step) / rate, 1.0, places=3)

    def test_step_that_never_slews_fails(self):
        time = np.linspace(0, 90e-9, 901)
        with self.assertRaises(measure.MeasureError):
            measure.slew_rate(time, np.full(901, 0.1), 1.0)


def one_hold(step, time, slew_up=20e6, slew_down=20e6, f_loop=20e6, f_second=1e12, head=0.0, tail=0.0,
             tail_time=10e-9):
    found = measure.hold_residuals([step], slew_up, slew_down, f_loop, f_second, [head], [tail], tail_time,
                                   np.array([time]))
    return float(found[0, 0])


class HoldEquation(unittest.TestCase):
    def test_small_step_settles_with_one_pole(self):
        expected = 1e-3 * math.exp(-2 * math.pi * 20e6 * 20e-9)
        self.assertAlmostEqual(one_hold(1e-3, 20e-9) / expected, 1.0, delta=0.01)
        self.assertAlmostEqual(one_hold(-1e-3, 20e-9) / -expected, 1.0, delta=0.01)

    def test_large_step_slews_at_its_own_rate(self):
        self.assertAlmostEqual(one_hold(1.0, 10e-9, slew_up=20e6, slew_down=10e6, f_loop=1e9, head=2e-9),
                               1.0 - 20e6 * 12e-9, places=6)
        self.assertAlmostEqual(one_hold(-1.0, 10e-9, slew_up=20e6, slew_down=10e6, f_loop=1e9, head=2e-9),
                               -(1.0 - 10e6 * 12e-9), places=6)

    def test_second_pole_rings(self):
        omega, second = 2 * math.pi * 20e6, 2 * math.pi * 40e6
        roots = np.roots([1, second, second * omega])
        # r'' + second r' + second omega r = 0 with r(0) = 1 mV and r'(0) = -omega r(0)
        weights = np.linalg.solve([[1, 1], roots], [1e-3, -omega * 1e-3])
        for time in (15e-9, 30e-9):
            expected = float(np.real(np.sum(weights * np.exp(roots * time))))
            found = one_hold(1e-3, time, f_second=40e6)
            self.assertAlmostEqual(found, expected, delta=0.03 * 1e-3)
        self.assertLess(one_hold(1e-3, 30e-9, f_second=40e6), 0.0)

    def test_head_start_and_tail(self):
        self.assertAlmostEqual(one_hold(0.5, 10e-9, head=3e-9), one_hold(0.5, 13e-9), places=9)
        settled = one_hold(0.5, 60e-9, f_loop=200e6, tail=2e-3)
        self.assertAlmostEqual(settled, 2e-3 * math.exp(-6), places=9)
        self.assertAlmostEqual(one_hold(-0.5, 60e-9, f_loop=200e6, tail=2e-3), -settled, places=9)

    def test_garbled_equation_fails(self):
        times = np.array([1e-9, 2e-9])
        with self.assertRaises(measure.MeasureError):
            measure.hold_residuals([0.5, -0.5], 20e6, 20e6, 20e6, 1e9, [0.0], [0.0, 0.0], 10e-9, times)
        with self.assertRaises(measure.MeasureError):
            measure.hold_residuals([0.5], -20e6, 20e6, 20e6, 1e9, [0.0], [0.0], 10e-9, times)
        with self.assertRaises(measure.MeasureError):
            measure.hold_residuals([0.0], 20e6, 20e6, 20e6, 1e9, [0.0], [0.0], 10e-9, times)


class HoldFit(unittest.TestCase):
    steps = [0.25, -0.25, 0.5, -0.5, 1.0, -1.0]
    sizes = [0.25, 0.5, 1.0]
    times = np.arange(-5e-9, 90e-9, 1e-9)
    known = {"slew_up": 22e6, "slew_down": 16e6, "f_loop": 40e6, "f_second": 100e6, "tail_time": 12e-9,
             "head_1": 1e-9, "head_2": 2.5e-9, "head_3": 5e-9, "tail_1": 0.5e-3, "tail_2": 2e-3, "tail_3": 6e-3}

    def residuals(self, known):
        which = [self.sizes.index(abs(step)) + 1 for step in self.steps]
        return measure.hold_residuals(self.steps, known["slew_up"], known["slew_down"], known["f_loop"],
                                      known["f_second"], [known[f"head_{size}"] for size in which],
                                      [known[f"tail_{size}"] for size in which], known["tail_time"], self.times)

    def test_recovers_known_values(self):
        fitted, mismatch = measure.fit_hold(self.steps, self.times, self.residuals(self.known), self.sizes,
                                            20e6, 50e6)
        self.assertLess(mismatch, 0.05)
        for name in ("slew_up", "slew_down", "f_loop", "f_second", "tail_time"):
            self.assertAlmostEqual(fitted[name] / self.known[name], 1.0, delta=0.05, msg=name)
        for name in ("tail_2", "tail_3"):
            self.assertAlmostEqual(fitted[name] / self.known[name], 1.0, delta=0.1, msg=name)

    def test_slew_rates_keep_their_sides(self):
        swapped = dict(self.known, slew_up=16e6, slew_down=22e6)
        fitted, _ = measure.fit_hold(self.steps, self.times, self.residuals(swapped), self.sizes, 20e6, 50e6)
        self.assertAlmostEqual(fitted["slew_up"] / 16e6, 1.0, delta=0.05)
        self.assertAlmostEqual(fitted["slew_down"] / 22e6, 1.0, delta=0.05)

    def test_garbled_residuals_fail(self):
        residuals = self.residuals(self.known)
        residuals[3, 2] = float("nan")
        with self.assertRaises(measure.MeasureError):
            measure.fit_hold(self.steps, self.times, residuals, self.sizes, 20e6, 50e6)
        with self.assertRaises(measure.MeasureError):
            measure.fit_hold(self.steps, self.times, self.residuals(self.known)[:, :4], self.sizes, 20e6, 50e6)
        with self.assertRaises(measure.MeasureError):
            measure.fit_hold([0.3] + self.steps[1:], self.times, self.residuals(self.known), self.sizes, 20e6, 50e6)


class Ratio(unittest.TestCase):
    def test_worst_of_both_orders(self):
        worst, used = measure.worst_ratio([2e-3, 10e-3], [4e-3, 30e-3], 1e-3, 100e-3)
        self.assertAlmostEqual(worst, 3.0)
        worst, used = measure.worst_ratio([30e-3, 4e-3], [10e-3, 2e-3], 1e-3, 100e-3)
        self.assertAlmostEqual(worst, 3.0)

    def test_window(self):
        worst, used = measure.worst_ratio([1e-3, 50e-3], [0.2e-3, 25e-3], 1e-3, 100e-3)
        self.assertAlmostEqual(worst, 2.0)
        self.assertEqual(len(used), 1)
        with self.assertRaises(measure.MeasureError):
            measure.worst_ratio([1e-3], [0.5], 1e-3, 100e-3)


class Crossing(unittest.TestCase):
    def test_exponential_in_log_charge(self):
        charges = np.logspace(-2, 0, 41)
        errors = 1e-3 * np.exp(np.log(charges / 0.01) * 2)
        expected = 0.01 * math.sqrt(1.95)
        self.assertAlmostEqual(measure.crossing(charges, errors, 1.95e-3) / expected, 1.0, places=2)
        self.assertAlmostEqual(measure.crossing(charges, -errors, 1.95e-3) / expected, 1.0, places=2)

    def test_outside_the_sweep(self):
        charges = np.logspace(-2, 0, 5)
        self.assertIsNone(measure.crossing(charges, np.full(5, 1e-4), 1.95e-3))
        self.assertEqual(measure.crossing(charges, np.full(5, 1e-2), 1.95e-3), 0.01)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(measure.MeasureError):
            measure.crossing([0.1, 0.05], [1e-3, 2e-3], 1.95e-3)
        with self.assertRaises(measure.MeasureError):
            measure.crossing([0.1, 0.2], [1e-3], 1.95e-3)
        with self.assertRaises(measure.MeasureError):
            measure.crossing([0.1, 0.2], [1e-3, float("nan")], 1.95e-3)


class Spectrum(unittest.TestCase):
    def test_known_spur(self):
        index = np.arange(4096)
        record = np.sin(2 * np.pi * 401 * index / 4096) + 10 ** (-70 / 20) * np.sin(2 * np.pi * 1203 * index / 4096)
        self.assertAlmostEqual(measure.sfdr_db(record, 401), 70.0, places=3)
        power = measure.spectrum_db(record)
        self.assertAlmostEqual(power[1203], -70.0, places=3)

    def test_larger_spur_wins(self):
        index = np.arange(4096)
        tone = np.sin(2 * np.pi * 401 * index / 4096)
        low = 10 ** (-80 / 20) * np.sin(2 * np.pi * 802 * index / 4096)
        high = 10 ** (-60 / 20) * np.sin(2 * np.pi * 1203 * index / 4096)
        self.assertAlmostEqual(measure.sfdr_db(tone + low + high, 401), 60.0, places=3)
        low_first = 10 ** (-60 / 20) * np.sin(2 * np.pi * 802 * index / 4096)
        high_first = 10 ** (-80 / 20) * np.sin(2 * np.pi * 1203 * index / 4096)
        self.assertAlmostEqual(measure.sfdr_db(tone + low_first + high_first, 401), 60.0, places=3)

    def test_wrong_bin_or_garbled_record_fails(self):
        index = np.arange(4096)
        record = np.sin(2 * np.pi * 401 * index / 4096)
        with self.assertRaises(measure.MeasureError):
            measure.sfdr_db(record, 400)
        record[7] = float("nan")
        with self.assertRaises(measure.MeasureError):
            measure.sfdr_db(record, 401)


if __name__ == "__main__":
    unittest.main()
