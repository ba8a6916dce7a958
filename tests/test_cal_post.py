import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
sys.path.insert(0, os.path.dirname(__file__))

import cal  # noqa: E402
import synthetic  # noqa: E402
from traces import Trace, TraceError, read  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def figures(**options):
    return cal.figures(Trace(synthetic.cal_trace(**options)))


class KnownAnswer(unittest.TestCase):
    def test_offset_and_pretrim(self):
        result = figures(offset_v=150e-6, pretrim_v=2.3e-3)
        self.assertAlmostEqual(result["offset_uv"], 150, delta=1.5)
        self.assertAlmostEqual(result["residual_uv"], 150, delta=1.5)
        self.assertAlmostEqual(result["pretrim_uv"], 2300, delta=23)

    def test_negative_offset_is_a_magnitude(self):
        result = figures(offset_v=-210e-6, pretrim_v=-1.1e-3)
        self.assertAlmostEqual(result["offset_uv"], 210, delta=2)
        self.assertAlmostEqual(result["residual_uv"], -210, delta=2)
        self.assertAlmostEqual(result["pretrim_signed_uv"], -1100, delta=11)

    def test_rounding_unit_is_taken_out_of_the_pretrim(self):
        # the first trial sees the offset plus one unit, because round puts it into fn
        for unit in (62e-6, 87e-6):
            with self.subTest(unit=unit):
                result = figures(pretrim_v=-0.6e-3, unit_v=unit)
                self.assertAlmostEqual(result["half_step_uv"], unit * 1e6, delta=unit * 1e4)
                self.assertAlmostEqual(result["pretrim_signed_uv"], -600, delta=6)
                self.assertAlmostEqual(result["range_uv"], 254 * unit * 1e6, delta=254 * unit * 1e4)

    def test_twice_the_pretrim_reads_twice(self):
        small = figures(pretrim_v=0.8e-3)["pretrim_uv"]
        large = figures(pretrim_v=1.6e-3)["pretrim_uv"]
        self.assertAlmostEqual(large / small, 2.0, delta=0.02)

    def test_twice_the_offset_reads_twice(self):
        small = figures(offset_v=100e-6)["offset_uv"]
        large = figures(offset_v=200e-6)["offset_uv"]
        self.assertAlmostEqual(large / small, 2.0, delta=0.02)

    def test_gain_cancels(self):
        slow = figures(gain_per_s=9e6)["offset_uv"]
        fast = figures(gain_per_s=18e6)["offset_uv"]
        self.assertAlmostEqual(slow, fast, delta=1)

    def test_counts_code_and_resets(self):
        result = figures(pretrim_v=10.3 * 125e-6, unit_v=125e-6)
        self.assertEqual(result["code"], 133)
        self.assertEqual(result["cycles"], 18 + 7 * 19 + 17 + 1)
        self.assertAlmostEqual(result["cm_reset_min_v"], 1.2, delta=1e-6)
        self.assertAlmostEqual(result["idd_ua"], 25, delta=1e-6)

    def test_worst_vce_in_both_orders(self):
        first = figures(vce=(0.9, 0.7), vbc=(-0.1, 0.05))
        second = figures(vce=(0.7, 0.9), vbc=(0.05, -0.1))
        self.assertAlmostEqual(first["vce_max_v"], 0.9)
        self.assertAlmostEqual(second["vce_max_v"], 0.9)
        self.assertAlmostEqual(first["vbc_max_v"], 0.05)
        self.assertAlmostEqual(second["vbc_max_v"], 0.05)

    def test_ramp_peak_counts_only_in_the_ramp_figure(self):
        result = figures(vce=(0.8, 0.7))
        self.assertAlmostEqual(result["vce_ramp_max_v"], 1.3)
        self.assertAlmostEqual(result["vce_max_v"], 0.8)


class Refusals(unittest.TestCase):
    def test_railed_output_gives_no_figure(self):
        with self.assertRaises(TraceError):
            figures(rail_after_done=True)

    def test_dead_amplifier_gives_no_figure(self):
        with self.assertRaises(TraceError):
            figures(gain_per_s=0.0)

    def test_trials_against_the_dac_give_no_figure(self):
        with self.assertRaises(TraceError):
            figures(unit_v=-125e-6)

    def test_missing_round(self):
        columns = synthetic.cal_trace()
        del columns["round"]
        with self.assertRaises(TraceError):
            cal.figures(Trace(columns))

    def test_missing_column(self):
        columns = synthetic.cal_trace()
        del columns["done"]
        with self.assertRaises(TraceError):
            cal.figures(Trace(columns))

    def test_missing_file(self):
        self.assertEqual(cal.main([os.path.join(CASES, "no_such_trace.txt")]), 1)

    def test_garbled_file(self):
        self.assertEqual(cal.main([os.path.join(CASES, "garbled_trace.txt")]), 1)

    def test_truncated_row(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "trace.txt")
            synthetic.write(synthetic.cal_trace(), path)
            with open(path, "a") as handle:
                handle.write("1e-3 1.2\n")
            with self.assertRaises(TraceError):
                read(path)


if __name__ == "__main__":
    unittest.main()
