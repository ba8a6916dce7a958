import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import noise  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
GAIN = 1000.0


def raw_text(entries):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(entries) + 1}", "No. Points: 1", "Variables:",
             "\t0\tfrequency\tfrequency"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(entries, 1)]
    lines += ["Values:", " 0\t1.0e+04"] + [f"\t{value:.12e}" for _, value in entries]
    return "\n".join(lines) + "\n"


def entries(first_nv=6.0, second_nv=8.0):
    """Two devices, each with its own total beside its parts, input-referred in nV/rtHz."""
    first, second = first_nv * 1e-9 * GAIN, second_nv * 1e-9 * GAIN
    total = math.hypot(first_nv, second_nv) * 1e-9
    return [
        ("inoise_spectrum", total),
        ("onoise_n.xdut.xfold.xmns1.nsg13_hv_nmos", first),
        ("onoise_n.xdut.xfold.xmns1.nsg13_hv_nmos_flicker", first * math.sqrt(0.5)),
        ("onoise_n.xdut.xfold.xmns1.nsg13_hv_nmos_flicker", first * math.sqrt(0.25)),
        ("onoise_n.xdut.xfold.xmns1.nsg13_hv_nmos_idid", first * math.sqrt(0.25)),
        ("onoise_n.xdut.xcmfb.xra.nr1", second),
        ("onoise_n.xdut.xcmfb.xra.nr1_body thermal noise", second),
        ("onoise_spectrum", total * GAIN),
    ]


def run(items):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "noise_parts.raw")
        with open(path, "w") as handle:
            handle.write(raw_text(items))
        return noise.figures(noise.read_raw(path))


class KnownAnswer(unittest.TestCase):
    def test_total_and_contributors(self):
        density, ranked = run(entries(6.0, 8.0))
        self.assertAlmostEqual(density * 1e9, 10.0, places=6)
        self.assertEqual([name for name, _ in ranked], ["xdut.xcmfb.xra", "xdut.xfold.xmns1"])
        self.assertAlmostEqual(math.sqrt(ranked[0][1]) * 1e9, 8.0, places=6)
        self.assertAlmostEqual(math.sqrt(ranked[1][1]) * 1e9, 6.0, places=6)

    def test_ranking_in_both_orders(self):
        _, ranked = run(entries(8.0, 6.0))
        self.assertEqual(ranked[0][0], "xdut.xfold.xmns1")
        self.assertAlmostEqual(math.sqrt(ranked[0][1]) * 1e9, 8.0, places=6)

    def test_twice_the_noise(self):
        low, _ = run(entries(3.0, 4.0))
        high, _ = run(entries(6.0, 8.0))
        self.assertAlmostEqual(high / low, 2.0, places=6)


class Refusals(unittest.TestCase):
    def test_negative_source(self):
        items = entries()
        items[2] = (items[2][0], -items[2][1])
        with self.assertRaises(noise.NoiseError):
            run(items)

    def test_parts_that_do_not_add_up(self):
        items = entries()
        items[-1] = ("onoise_spectrum", items[-1][1] * 2)
        with self.assertRaises(noise.NoiseError):
            run(items)

    def test_missing_input_noise(self):
        with self.assertRaises(noise.NoiseError):
            run(entries()[1:])

    def test_garbled_file(self):
        self.assertEqual(noise.main([os.path.join(CASES, "garbled_noise.raw")]), 1)

    def test_missing_file(self):
        self.assertEqual(noise.main([os.path.join(CASES, "no_such_noise.raw")]), 1)


if __name__ == "__main__":
    unittest.main()
