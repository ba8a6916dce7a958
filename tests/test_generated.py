"""Schematics typed out by a script are committed as that script writes them."""

import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")
GENERATED = ["input_ring", "comparator", "ptat_reference", "trim_dac"]


class Generated(unittest.TestCase):
    def test_committed_equals_generated(self):
        for cell in GENERATED:
            with self.subTest(cell=cell), tempfile.TemporaryDirectory() as folder:
                fresh = os.path.join(folder, f"{cell}.sch")
                subprocess.run([sys.executable, os.path.join(ROOT, "cells", f"{cell}.py"), fresh],
                               check=True)
                with open(fresh) as handle, open(os.path.join(ROOT, "cells", f"{cell}.sch")) as kept:
                    self.assertEqual(handle.read(), kept.read())


if __name__ == "__main__":
    unittest.main()
