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


def slewed_step(step, rate, tau, dead, length=90e-9, points=9001):
    time = np.linspace(0, length, points)
    residual = np.array([measure.model_residual(step, rate, tau, dead, t) for t in time])
    return time, step - residual


class StepResponse(unittest.TestCase):
    rate = 20e6
    tau = 3e-9
    dead = 5e-9

    def test_slew_rate_each_way(self):
        for step in (1.0, -1.0):
            time, value = slewed_step(step, self.rate, self.tau, self.dead)
            self.assertAlmostEqual(measure.slew_rate(time, value, step) / self.rate, 1.0, places=3)

    def test_dead_time_recovered(self):
        for step in (0.25, -0.5, 1.0):
            time, value = slewed_step(step, self.rate, self.tau, self.dead)
            crossing = measure.last_time_above(time, step - value, 1e-3)
            dead = measure.dead_time(step, self.rate, self.tau, crossing, 1e-3)
            self.assertAlmostEqual(dead / self.dead, 1.0, places=3)

    def test_residual_never_crossing_fails(self):
        time = np.linspace(0, 10e-9, 100)
        with self.assertRaises(measure.MeasureError):
            measure.last_time_above(time, np.full(100, 1e-4), 1e-3)
        with self.assertRaises(measure.MeasureError):
            measure.last_time_above(time, np.full(100, 1e-2), 1e-3)

    def test_model_residual_sign(self):
        self.assertGreater(measure.model_residual(0.5, self.rate, self.tau, self.dead, 10e-9), 0)
        self.assertLess(measure.model_residual(-0.5, self.rate, self.tau, self.dead, 10e-9), 0)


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
