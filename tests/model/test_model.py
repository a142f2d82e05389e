"""Tests of the real-number model through its stimulus player, with known answers."""

import math
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402

BINARY = ROOT / "build" / "model" / "haush_model_bench"
PARAMETERS = ROOT / "tests" / "cases" / "model_round.params"


def read_parameters(path):
    values = {}
    for line in path.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = words[1]
    return values


class Model(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)
        self.values = read_parameters(PARAMETERS)

    def tearDown(self):
        self.folder.cleanup()

    def run_model(self, samples, values=None, text=None):
        parameters = self.path / "model.params"
        if text is None:
            text = "".join(f"{name} {value}\n" for name, value in (values or self.values).items())
        parameters.write_text(text)
        stimulus = self.path / "stimulus"
        stimulus.write_text("".join(f"{vin} {charge} {side}\n" for vin, charge, side in samples))
        output = self.path / "held"
        result = subprocess.run([str(BINARY), f"+params={parameters}", "+seed=3", f"+stimulus={stimulus}",
                                 f"+output={output}"], capture_output=True, text=True)
        if result.returncode != 0 or "%Fatal" in result.stdout + result.stderr:
            return None
        return np.loadtxt(output, ndmin=1)

    def quiet(self):
        values = dict(self.values)
        values["ota_noise"] = "0"
        values["temperature"] = "0"
        return values

    def test_settles_to_finite_gain_value(self):
        values = self.quiet()
        values["hold_time"] = "1e-6"
        held = self.run_model([(0.5, 0, 0), (0.5, 0, 0)], values)
        beta = 1e-12 / (1e-12 + 60e-15 + 90e-15)
        level = 0.5
        for _ in range(4):
            gain = 8000 + (4000 - 8000) * (level / 2) / 0.5
            level = 0.5 / (1 + 1 / (gain * beta))
        offset = -0.5e-3
        self.assertAlmostEqual(held[1], level + offset, places=7)

    def test_short_hold_is_still_slewing(self):
        values = self.quiet()
        values.update(hold_time="3e-9", slew_up="20e6", slew_down="10e6", head_1="2e-9", head_2="2e-9",
                      head_3="2e-9", tail_1="0", tail_2="0", tail_3="0")
        held = self.run_model([(0.5, 0, 0), (0.5, 0, 0)], values)
        self.assertAlmostEqual(held[1], 20e6 * (3e-9 + 2e-9), places=7)
        held = self.run_model([(-0.5, 0, 0), (-0.5, 0, 0)], values)
        self.assertAlmostEqual(held[1], -10e6 * (3e-9 + 2e-9), places=7)

        # head start between the measured sizes, which the offset moves a little
        values["head_1"] = "1e-9"
        held = self.run_model([(0.375, 0, 0), (0.375, 0, 0)], values)
        self.assertAlmostEqual(held[1], 20e6 * (3e-9 + 1.5e-9), delta=1e-4)

    def test_tail_of_the_folding_nodes(self):
        values = self.quiet()
        values.update(hold_time="40e-9", f_u="200e6", f_second="1e12", tail_2="5e-3", tail_time="10e-9")
        long_values = dict(values, hold_time="1e-6")
        held = self.run_model([(0.5, 0, 0), (0.5, 0, 0), (-0.5, 0, 0)], values)
        settled = self.run_model([(0.5, 0, 0), (0.5, 0, 0), (-0.5, 0, 0)], long_values)
        self.assertAlmostEqual((held[1] - settled[1]) / (-5e-3 * math.exp(-4)), 1.0, delta=0.01)
        self.assertAlmostEqual((held[2] - settled[2]) / (5e-3 * math.exp(-4)), 1.0, delta=0.01)

    def test_same_equation_as_the_fit(self):
        values = self.quiet()
        values.update(hold_time="30e-9", f_second="90e6", head_1="1.5e-9", tail_1="0.2e-3")
        held = self.run_model([(0.2, 0, 0), (0.2, 0, 0)], values)
        settled = self.run_model([(0.2, 0, 0), (0.2, 0, 0)], dict(values, hold_time="1e-6"))
        beta = 1e-12 / (1e-12 + 60e-15 + 90e-15)
        expected = measure.hold_residuals([settled[1]], 100e6, 100e6, beta * 80e6, 90e6, [1.5e-9],
                                          [0.2e-3 * settled[1] / 0.25], 10e-9, np.array([30e-9]))[0, 0]
        self.assertAlmostEqual(settled[1] - held[1], expected, places=9)

    def test_strike_errors_and_side(self):
        values = self.quiet()
        plain = self.run_model([(0.5, 0, 0)] * 4, values)
        struck = self.run_model([(0.5, 0, 0), (0.5, 0.2, 0), (0.5, 0, 0), (0.5, 0, 0)], values)
        self.assertAlmostEqual(struck[1] - plain[1], 20e-3, places=9)
        self.assertAlmostEqual(struck[2] - plain[2], 3e-6, places=12)
        self.assertAlmostEqual(struck[3] - plain[3], 0.0, places=12)
        other = self.run_model([(0.5, 0, 0), (0.5, 0.2, 1), (0.5, 0, 0), (0.5, 0, 0)], values)
        self.assertAlmostEqual(other[1] - plain[1], -20e-3, places=9)
        middle = self.run_model([(0.5, 0, 0), (0.5, (0.2 * 0.5) ** 0.5, 0), (0.5, 0, 0), (0.5, 0, 0)], values)
        self.assertAlmostEqual(middle[1] - plain[1], (20e-3 + 47e-3) / 2, places=9)

    def test_missing_parameter_fails(self):
        values = dict(self.values)
        del values["f_u"]
        self.assertIsNone(self.run_model([(0.5, 0, 0)], values))

    def test_garbled_parameter_fails(self):
        text = "".join(f"{name} {value}\n" for name, value in self.values.items())
        self.assertIsNone(self.run_model([(0.5, 0, 0)], text=text.replace("f_u 80e6", "f_u 80e6x")))
        self.assertIsNone(self.run_model([(0.5, 0, 0)], text=text + "unknown_name 1\n"))
        self.assertIsNone(self.run_model([(0.5, 0, 0)], text=text + "f_u 80e6\n"))


if __name__ == "__main__":
    unittest.main()
