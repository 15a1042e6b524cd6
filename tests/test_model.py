"""Tests of the fits and measurements of benches/model.py, and of the model in Icarus."""
import importlib.util
import math
import os
import shutil
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
SCRIPT = os.path.join(ROOT, "benches", "model.py")
spec = importlib.util.spec_from_file_location("model_bench", SCRIPT)
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)

FREQUENCY = 10 * 10 ** (np.arange(0, 91) / 20)


class PoleFit(unittest.TestCase):

    def test_three_poles(self):
        response = model.pole_response(FREQUENCY, 19.9, [140e3, 450e3, 700e3])
        poles = model.fit_poles(FREQUENCY, response, 19.9, 3)
        np.testing.assert_allclose(poles, [140e3, 450e3, 700e3], rtol=1e-3)

    def test_two_poles(self):
        response = model.pole_response(FREQUENCY, 19.9, [300e3, 90e3])
        poles = model.fit_poles(FREQUENCY, response, 19.9, 2)
        np.testing.assert_allclose(poles, [90e3, 300e3], rtol=1e-4)

    def test_error_of_a_misfit(self):
        response = model.pole_response(FREQUENCY, 20.0, [100e3, 400e3])
        self.assertAlmostEqual(model.fit_error_db(FREQUENCY, response * 10 ** (0.1 / 20), 20.0,
                                                  [100e3, 400e3], (10, 20e3)), 0.1, places=9)

    def test_unusable_response_fails(self):
        response = model.pole_response(FREQUENCY, 19.9, [140e3, 450e3])
        response[5] = np.nan
        with self.assertRaises(ValueError):
            model.fit_poles(FREQUENCY, response, 19.9, 2)
        with self.assertRaises(ValueError):
            model.fit_poles(FREQUENCY[:3], response[:3], 19.9, 2)


class CubicFit(unittest.TestCase):

    def setUp(self):
        self.vin = np.linspace(-0.05, 0.05, 21)

    def test_odd_part(self):
        # offset and an even term must not leak into the fit
        vout = 20 * (self.vin - 2.0 * self.vin ** 3) + 3e-3 + 5 * self.vin ** 2
        gain, cubic = model.fit_cubic(self.vin[::-1], vout[::-1])
        self.assertAlmostEqual(gain, 20, places=9)
        self.assertAlmostEqual(cubic, -2.0, places=6)

    def test_expansive_sign(self):
        self.assertAlmostEqual(model.fit_cubic(self.vin, 10 * (self.vin + 0.5 * self.vin ** 3))[1], 0.5, places=6)

    def test_lopsided_sweep_fails(self):
        with self.assertRaises(ValueError):
            model.fit_cubic(self.vin + 0.01, 20 * self.vin)


class Trim(unittest.TestCase):

    def test_offset_step_and_shift(self):
        gain = 20.0
        points = {(0, 64): gain * -150e-6}
        for code in model.CODES:
            points[(1, code)] = gain * (10e-6 + (code - 64) * -300e-6)
        offset, step, shift = model.trim_parameters(points, gain)
        self.assertAlmostEqual(offset, -150e-6, places=12)
        self.assertAlmostEqual(step, -300e-6, places=12)
        self.assertAlmostEqual(shift, 160e-6, places=12)


class ReadOutput(unittest.TestCase):

    def text(self):
        lines = ["onoise 5.64E-07", f"point 0 {model.MID_CODE} -0.0031"]
        lines += [f"point 1 {code} {0.4 - code * 0.0062:.6g}" for code in model.CODES]
        return "\n".join(lines)

    def test_points(self):
        points, noise = model.read_points("Note: Starting dynamic gmin stepping\n" + self.text())
        self.assertEqual(points[(1, 127)], float(f"{0.4 - 127 * 0.0062:.6g}"))
        self.assertEqual(noise, 5.64e-7)

    def test_missing_point_fails(self):
        with self.assertRaises(ValueError):
            model.read_points(self.text().replace("point 1 96 ", "point 1 95 "))

    def test_garbled_point_fails(self):
        with self.assertRaises(ValueError):
            model.read_points(self.text().replace("point 1 32 0.2016", "point 1 32 nan"))
        with self.assertRaises(ValueError):
            model.read_points(self.text().replace("point 1 32 0.2016", "point 1 32 0.2O16"))

    def test_missing_noise_fails(self):
        with self.assertRaises(ValueError):
            model.read_points(self.text().replace("onoise", "inoise"))

    def test_columns(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "dc.txt")
            with open(path, "w") as handle:
                handle.write("-1e-3 -0.02\n0 0.0\n1e-3 0.02\n")
            sweep, vout = model.read_columns(path, 2)
            self.assertEqual(list(vout), [-0.02, 0.0, 0.02])
            with self.assertRaises(ValueError):
                model.read_columns(path, 3)
            with open(path, "w") as handle:
                handle.write("-1e-3 -0.02\n0 garbled\n")
            with self.assertRaises(ValueError):
                model.read_columns(path, 2)


class Measurements(unittest.TestCase):

    def test_fundamental_on_uneven_steps(self):
        generator = np.random.default_rng(3)
        time = np.cumsum(generator.uniform(0.2e-6, 0.8e-6, 4000))
        signal = 0.37 * np.sin(2 * np.pi * 1e3 * time + 0.4) + 0.05 * np.sin(2 * np.pi * 2e3 * time) + 2.9
        amplitude = model.fundamental(time, signal, 1e3, 20e-6)
        self.assertAlmostEqual(abs(amplitude), 0.37, delta=0.37e-5)
        self.assertAlmostEqual(np.angle(amplitude), 0.4 - np.pi / 2, delta=1e-4)

    def test_short_run_fails(self):
        time = np.linspace(0, 0.9e-3, 100)
        with self.assertRaises(ValueError):
            model.fundamental(time, np.sin(2 * np.pi * 1e3 * time), 1e3, 0)

    def test_sndr(self):
        # 1 V at bin 100 against 1 mV at bin 300; DC and bin 2000 lie outside the band
        n = np.arange(100000)
        samples = (np.sin(2 * np.pi * 100 * n / len(n)) + 1e-3 * np.cos(2 * np.pi * 300 * n / len(n))
                   + 0.2 + 0.5 * np.sin(2 * np.pi * 2000 * n / len(n)))
        self.assertAlmostEqual(model.sndr_db(samples, 100, (1, 1000)), 60.0, places=6)

    def test_sndr_without_band_fails(self):
        with self.assertRaises(ValueError):
            model.sndr_db(np.sin(np.arange(100)), 100, (1, 1000))

    def test_worst_gain_error_either_way(self):
        self.assertAlmostEqual(model.gain_error_db({1e3: 26.0, 1e4: 25.9}, {1e3: 26.01, 1e4: 25.95}), 0.05)
        self.assertAlmostEqual(model.gain_error_db({1e3: 26.0, 1e4: 25.9}, {1e3: 26.05, 1e4: 25.91}), 0.05)
        self.assertAlmostEqual(model.gain_error_db({1e3: 26.1}, {1e3: 26.0}), 0.1)
        with self.assertRaises(ValueError):
            model.gain_error_db({1e3: 26.0}, {1e4: 26.0})


class Icarus(unittest.TestCase):

    def setUp(self):
        self.folder = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.folder)

    def build(self, **changes):
        parameters = {"GAIN": 10.0, "POLE1_HZ": 1e3, "POLE2_HZ": 1e12,
                      "OFFSET_V": 1e-3, "TRIM_STEP_V": -300e-6, "CAL_SHIFT_V": 150e-6,
                      "CUBIC": 0.0, "NOISE_V_RTHZ": 0.0, "SEED": 1, "TIMESTEP_NS": 100.0}
        parameters.update(changes)
        return model.icarus_compile(self.folder, parameters)

    def test_gain_at_the_pole(self):
        target = self.build()
        vin, vout = model.icarus_run(self.folder, target, "pole", frequency=1000, amplitude=0.01,
                                     settle=2, periods=1)
        self.assertAlmostEqual(abs(vin), 0.01, places=12)
        self.assertAlmostEqual(abs(vout / vin), 10 / math.sqrt(2), delta=1e-4)

    def test_noise_density(self):
        # 100 nV/rtHz over 10 Hz to 10 kHz against 0.1 V peak is 77.0 dB, within
        # about 0.2 dB for 400 bins of noise
        target = self.build(POLE1_HZ=1e12, GAIN=1.0, NOISE_V_RTHZ=100e-9)
        samples = os.path.join(self.folder, "samples.txt")
        model.icarus_run(self.folder, target, "noise", frequency=1000, amplitude=0.1, settle=1,
                         periods=20, decimate=10, samples=samples)
        (record,) = model.read_columns(samples, 1)
        self.assertEqual(len(record), 20000)
        expected = 20 * math.log10(0.1 / math.sqrt(2) / (100e-9 * math.sqrt(10e3 - 10)))
        self.assertAlmostEqual(model.sndr_db(record, 20, (1, 200)), expected, delta=0.6)

    def test_bad_frequency_fails(self):
        target = self.build()
        with self.assertRaises(RuntimeError):
            model.icarus_run(self.folder, target, "bad", frequency=3000, amplitude=0.01, settle=1, periods=1)


if __name__ == "__main__":
    unittest.main()
