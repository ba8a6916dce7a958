import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))
sys.path.insert(0, os.path.dirname(__file__))

import startup  # noqa: E402
import synthetic  # noqa: E402
from traces import Trace, TraceError  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def figures(**options):
    return startup.figures(Trace(synthetic.startup_trace(**options)))


class KnownAnswer(unittest.TestCase):
    def test_settling_and_current(self):
        result = figures(settle_s=6e-6)
        self.assertAlmostEqual(result["settle_us"], 6.0, delta=0.1)
        self.assertAlmostEqual(result["iref_ua"], 2.5, delta=0.01)

    def test_twice_the_settling_reads_twice(self):
        short = figures(settle_s=4e-6)["settle_us"]
        long = figures(settle_s=8e-6)["settle_us"]
        self.assertAlmostEqual(long / short, 2.0, delta=0.05)

    def test_injector_share(self):
        self.assertAlmostEqual(figures(inject=10e-9)["inject_pct"], 0.4, delta=0.01)
        self.assertAlmostEqual(figures(inject=-10e-9)["inject_pct"], 0.4, delta=0.01)

    def test_worst_in_both_orders(self):
        first = figures(vce=(0.9, 0.7), vbc=(-0.1, 0.02), ramp_peak=0.9)
        second = figures(vce=(0.7, 0.9), vbc=(0.02, -0.1), ramp_peak=0.7)
        for result in (first, second):
            self.assertAlmostEqual(result["vce_max_v"], 0.9)
            self.assertAlmostEqual(result["vbc_max_v"], 0.02)

    def test_run_too_short_after_settling(self):
        with self.assertRaises(TraceError):
            figures(settle_s=25e-6, t_end=40e-6)

    def test_ramp_peak_only_in_the_ramp_figure(self):
        result = figures(vce=(0.75, 0.7), ramp_peak=1.35)
        self.assertAlmostEqual(result["vce_ramp_max_v"], 1.35)
        self.assertAlmostEqual(result["vce_max_v"], 0.75)


class Refusals(unittest.TestCase):
    def test_dead_reference(self):
        with self.assertRaises(TraceError):
            figures(iref=0.0)

    def test_still_moving_at_the_end(self):
        with self.assertRaises(TraceError):
            figures(settle_s=60e-6, t_end=30e-6)

    def test_missing_column(self):
        columns = synthetic.startup_trace()
        del columns["inject"]
        with self.assertRaises(TraceError):
            startup.figures(Trace(columns))

    def test_garbled_file(self):
        self.assertEqual(startup.main([os.path.join(CASES, "garbled_trace.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
