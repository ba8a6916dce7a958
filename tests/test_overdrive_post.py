import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import overdrive  # noqa: E402
from traces import Trace, TraceError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sweep(low=-0.5, high=0.5, count=101):
    """Each side's collector rises as its input falls: Vce = 0.8 + max(0, -v) for side a."""
    scale = [low + (high - low) * index / (count - 1) for index in range(count)]
    return {
        "time": scale,
        "vce_ring_a": [0.8 + max(0.0, -v) * 0.6 for v in scale],
        "vce_ring_b": [0.8 + max(0.0, v) * 0.5 for v in scale],
        "vbc_ring_a": [-0.1 + 0.1 * v for v in scale],
        "vbc_ring_b": [-0.1 - 0.1 * v for v in scale],
    }


class KnownAnswer(unittest.TestCase):
    def test_worst_side(self):
        result = overdrive.figures(Trace(sweep()))
        self.assertAlmostEqual(result["vce_max_v"], 1.1)
        self.assertAlmostEqual(result["vbc_max_v"], -0.05)

    def test_both_orders(self):
        columns = sweep()
        columns["vce_ring_a"], columns["vce_ring_b"] = columns["vce_ring_b"], columns["vce_ring_a"]
        self.assertAlmostEqual(overdrive.figures(Trace(columns))["vce_max_v"], 1.1)


class Refusals(unittest.TestCase):
    def test_short_sweep(self):
        with self.assertRaises(TraceError):
            overdrive.figures(Trace(sweep(-0.2, 0.5)))

    def test_no_junction_columns(self):
        columns = {"time": [-0.5, 0.0, 0.5], "outp": [1.0, 1.2, 1.4]}
        with self.assertRaises(TraceError):
            overdrive.figures(Trace(columns))

    def test_garbled_file(self):
        self.assertEqual(overdrive.main([os.path.join(CASES, "garbled_trace.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
