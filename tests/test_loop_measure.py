"""The cmloop bench's loop-gain lines, run on a two-pole loop with a known margin."""

import math
import os
import re
import shutil
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
BENCH = os.path.join(ROOT, "benches", "cmloop.sp")

LOOP = """two-pole loop with the cmloop bench's node names
gstage a 0 driven 0 {gm}
* gstage sinks current from a, so the loop is inverting here already
rstage a 0 1meg
cstage a 0 {c1}
ebuffer b0 0 a 0 1
rpole b0 b 1k
cpole b 0 {c2}
eoutp outp 0 b 0 1
eoutn outn 0 b 0 1
vinject_p sense_p outp dc 0 ac 1
vinject_n sense_n outn dc 0 ac 1
edriven driven 0 sense_p 0 1
"""


def control_block():
    with open(BENCH) as handle:
        text = handle.read()
    match = re.search(r"^\.control\n.*?^\.endc\n", text, re.S | re.M)
    if not match:
        raise AssertionError("no .control block in the cmloop bench")
    return match.group(0).replace("op\n", "", 1)


def margin(gain, pole1, pole2):
    """Phase margin of gain / ((1 + s/p1)(1 + s/p2)), by bisection on |T| = 1."""
    low, high = 1.0, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = gain / math.sqrt((1 + (middle / pole1) ** 2) * (1 + (middle / pole2) ** 2))
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return 180 - math.degrees(math.atan(low / pole1) + math.atan(low / pole2))


def run(gain, pole1, pole2):
    c1 = 1 / (2 * math.pi * pole1 * 1e6)
    c2 = 1 / (2 * math.pi * pole2 * 1e3)
    deck = LOOP.format(gm=gain / 1e6, c1=c1, c2=c2) + control_block() + ".end\n"
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "loop.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=120)
    found = re.findall(r"^pm_deg = ([-+0-9.eE]+)\s*$", result.stdout, re.M)
    return float(found[0]) if found else None


@unittest.skipUnless(shutil.which("ngspice"), "ngspice is missing")
class LoopMargin(unittest.TestCase):
    def test_known_margins(self):
        for gain, pole1, pole2 in ((1000, 1e3, 1e6), (1000, 1e3, 3e5), (300, 1e4, 2e6)):
            with self.subTest(gain=gain, pole2=pole2):
                self.assertAlmostEqual(run(gain, pole1, pole2), margin(gain, pole1, pole2),
                                       delta=0.5)

    def test_no_crossing_gives_no_figure(self):
        self.assertIsNone(run(0.5, 1e3, 1e6))


if __name__ == "__main__":
    unittest.main()
