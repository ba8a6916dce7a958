import importlib.util
import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, ROOT)

from model import swale  # noqa: E402


def bench_module():
    spec = importlib.util.spec_from_file_location("model_bench", os.path.join(ROOT, "benches", "model.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


class OpenLoop(unittest.TestCase):
    def test_single_pole_by_hand(self):
        # 100 uS into 5 pF with 1 GOhm: A0 = 1e5, fu = sqrt(A0^2 - 1) / (2 pi 1e9 5e-12) = 3.18310 MHz
        fu = swale.unity_gain_frequency(100e-6, 1e9, 5e-12)
        self.assertAlmostEqual(fu / 1e6, 3.18310, places=4)
        self.assertAlmostEqual(swale.dc_gain_db(100e-6, 1e9), 100.0, places=9)
        self.assertAlmostEqual(swale.phase_margin_deg(100e-6, 1e9, 5e-12), 90.0, places=2)

    def test_twice_the_load_halves_the_bandwidth(self):
        single = swale.unity_gain_frequency(100e-6, 1e9, 5e-12)
        double = swale.unity_gain_frequency(100e-6, 1e9, 10e-12)
        self.assertAlmostEqual(double / single, 0.5, places=6)

    def test_second_pole_crossing_is_unity(self):
        gm, ro, c, f2 = 100e-6, 1e9, 5e-12, 10e6
        fu = swale.unity_gain_frequency(gm, ro, c, f2)
        self.assertAlmostEqual(abs(swale.response(fu, gm, ro, c, f2)), 1.0, places=9)
        self.assertLess(fu, swale.unity_gain_frequency(gm, ro, c))
        self.assertAlmostEqual(swale.phase_margin_deg(gm, ro, c, f2), 90 - math.degrees(math.atan(fu / f2)), places=2)

    def test_pole_from_phase(self):
        self.assertAlmostEqual(swale.pole_from_phase(2e6, -45), 2e6, places=3)
        self.assertAlmostEqual(swale.pole_from_phase(1e6, -30), 1e6 * math.sqrt(3), places=0)
        for phase in (10, -90, -120):
            with self.assertRaises(ValueError):
                swale.pole_from_phase(1e6, phase)

    def test_bad_parameters_fail(self):
        for arguments in ((float("nan"), 1e9, 5e-12), (100e-6, -1e9, 5e-12), (100e-6, 1e9, 0), (1e-9, 1e3, 5e-12)):
            with self.assertRaises(ValueError):
                swale.unity_gain_frequency(*arguments)


class Noise(unittest.TestCase):
    def test_ring_shot_noise_by_hand(self):
        # 4 k T / gm at 300 K and 100 uS: sqrt(4 * 1.380649e-23 * 300 / 1e-4) = 12.8716 nV/rtHz
        self.assertAlmostEqual(swale.ring_noise(100e-6, 300 - 273.15) * 1e9, 12.8716, places=3)

    def test_load_noise_round_trip(self):
        current = swale.load_current_noise(25e-9, 100e-6, 27)
        self.assertAlmostEqual(swale.input_noise(100e-6, 27, current), 25e-9, places=15)
        with self.assertRaises(ValueError):
            swale.load_current_noise(5e-9, 100e-6, 27)


class Residual(unittest.TestCase):
    def test_nearest_code_both_signs(self):
        step = 250e-6
        self.assertEqual(swale.trim_code(0.3 * step, step), 128)
        self.assertEqual(swale.trim_code(0.6 * step, step), 129)
        self.assertEqual(swale.trim_code(-0.6 * step, step), 127)
        self.assertAlmostEqual(swale.residual(0.6 * step, step) / step, -0.4, places=9)
        self.assertAlmostEqual(swale.residual(-0.6 * step, step) / step, 0.4, places=9)

    def test_range_ends(self):
        step = 250e-6
        self.assertEqual(swale.trim_code(140 * step, step), 255)
        self.assertEqual(swale.trim_code(-140 * step, step), 0)
        self.assertAlmostEqual(swale.residual(140 * step, step) / step, 13, places=9)
        self.assertAlmostEqual(swale.residual_bound(step), 125e-6, places=12)


class Bench(unittest.TestCase):
    def setUp(self):
        self.bench = bench_module()
        self.open_loop = {"ro_ohm": 1e9, "c_total_f": 5.1e-12, "en_v": 25e-9,
                          "hold_code128_v": 0.0, "hold_code129_v": 250e-6}
        self.parameters = {"gm": 100e-6, "ro": 1e9, "c_out": 0.1e-12, "f2": math.inf}

    def test_error_is_a_magnitude(self):
        model = swale.unity_gain_frequency(100e-6, 1e9, 5.1e-12)
        for transistor, signed in ((model * 1.05, -100 * 0.05 / 1.05), (model * 0.95, 100 * 0.05 / 0.95)):
            figures = self.bench.report(self.parameters, dict(self.open_loop, transistor_ugbw_hz=transistor), 27)
            self.assertAlmostEqual(figures["ugbw_error_signed_pct"], signed, places=6)
            self.assertAlmostEqual(figures["ugbw_error_pct"], abs(signed), places=6)
        self.assertAlmostEqual(figures["step_uv"], 250, places=6)
        self.assertAlmostEqual(figures["residual_max_uv"], 125, places=6)

    def test_missing_value_fails(self):
        with self.assertRaises(self.bench.ModelError):
            self.bench.echoed("ro_ohm = 1e9\n", ["ro_ohm", "c_total_f"])
        with self.assertRaises(self.bench.ModelError):
            self.bench.echoed("ro_ohm = nonsense\n", ["ro_ohm"])
        with self.assertRaises(self.bench.ModelError):
            self.bench.echoed("ro_ohm = nan\n", ["ro_ohm"])

    def test_garbled_transconductance_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "transconductance.txt")
            with open(path, "w") as handle:
                handle.write("frequency real imag\n10 1e-4\n")
            with self.assertRaises(self.bench.ModelError):
                self.bench.read_transconductance(path)
            with self.assertRaises(self.bench.ModelError):
                self.bench.read_transconductance(os.path.join(folder, "absent.txt"))

    def test_fit_of_a_known_response(self):
        # Gm with one pole at 40 MHz, read back from a sampled file
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "transconductance.txt")
            with open(path, "w") as handle:
                handle.write("frequency real(gm) imag(gm)\n")
                for exponent in range(10, 90):
                    frequency = 10 ** (exponent / 10)
                    value = 100e-6 / complex(1, frequency / 40e6)
                    handle.write(f"{frequency:.6e} {value.real:.9e} {value.imag:.9e}\n")
            rows = self.bench.read_transconductance(path)
        parameters = self.bench.fit(self.open_loop, rows)
        self.assertAlmostEqual(parameters["gm"] / 100e-6, 1, places=4)
        self.assertAlmostEqual(parameters["f2"] / 40e6, 1, delta=0.02)
        self.assertAlmostEqual(parameters["c_out"] / 0.1e-12, 1, places=6)


if __name__ == "__main__":
    unittest.main()
