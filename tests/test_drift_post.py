import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import drift  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def log(base, cold, hot):
    return (f"drift_code = 31\ndrift_offset_27_uv = {base}\n"
            f"drift_offset_cold_uv = {cold}\ndrift_offset_hot_uv = {hot}\n")


class KnownAnswer(unittest.TestCase):
    def test_worst_of_both_ends(self):
        self.assertAlmostEqual(drift.figures(drift.offsets(log(100, 70, 150)))["shift_uv"], 50)
        self.assertAlmostEqual(drift.figures(drift.offsets(log(100, 150, 70)))["shift_uv"], 50)

    def test_negative_shift_is_a_magnitude(self):
        result = drift.figures(drift.offsets(log(-20, -260, -10)))
        self.assertAlmostEqual(result["shift_uv"], 240)
        self.assertAlmostEqual(result["shift_cold_uv"], -240)

    def test_twice_the_shift(self):
        small = drift.figures(drift.offsets(log(0, 30, -10)))["shift_uv"]
        large = drift.figures(drift.offsets(log(0, 60, -20)))["shift_uv"]
        self.assertAlmostEqual(large / small, 2.0)


class Refusals(unittest.TestCase):
    def test_missing_line(self):
        with self.assertRaises(drift.DriftError):
            drift.offsets("drift_offset_27_uv = 1\ndrift_offset_hot_uv = 2\n")

    def test_garbled_value(self):
        with self.assertRaises(drift.DriftError):
            drift.offsets(log(1, "x1", 2))

    def test_repeated_line(self):
        with self.assertRaises(drift.DriftError):
            drift.offsets(log(1, 2, 3) + "drift_offset_hot_uv = 4\n")

    def test_missing_file(self):
        self.assertEqual(drift.main([os.path.join(CASES, "no_such.log")]), 1)


if __name__ == "__main__":
    unittest.main()
