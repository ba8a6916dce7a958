import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import klayout.db as db  # noqa: E402

import kit_rules  # noqa: E402

ACTIV, PSD, NWELL, METAL1, METAL2 = (1, 0), (14, 0), (31, 0), (8, 0), (10, 0)


def um(value):
    return round(value * 1000)


class Cell:
    """A throwaway GDS, with boxes given in um."""

    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell("test")

    def box(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        self.cell.shapes(index).insert(db.Box(um(left), um(bottom), um(right), um(top)))
        return self

    def figures(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "test.gds")
            self.layout.write(path)
            return kit_rules.figures(path)


def tie(cell, left, bottom):
    cell.box(ACTIV, left, bottom, left + 1, bottom + 1).box(PSD, left - 0.2, bottom - 0.2,
                                                           left + 1.2, bottom + 1.2)


class Latchup(unittest.TestCase):
    def test_far_corner_of_nplus(self):
        # N+ from x 10 to 14, tie ending at x 1, so the far corner lies 13 um right and 2 up
        cell = Cell().box(ACTIV, 10, 0, 14, 3)
        tie(cell, 0, 0)
        self.assertAlmostEqual(cell.figures()["lu_b_um"], (13 ** 2 + 2 ** 2) ** 0.5, delta=0.03)

    def test_nearer_tie_wins_in_both_orders(self):
        # the N+ edge at x 20 lies 10 um from the tie at x 30 and 19 um from the one ending at x 1
        for first, second in ((0, 30), (30, 0)):
            with self.subTest(first=first):
                cell = Cell().box(ACTIV, 20, 0, 21, 1)
                tie(cell, first, 0)
                tie(cell, second, 0)
                self.assertAlmostEqual(cell.figures()["lu_b_um"], 10, delta=0.03)

    def test_nplus_in_a_well_is_left_out(self):
        cell = Cell().box(ACTIV, 40, 0, 41, 1).box(NWELL, 38, -2, 43, 3).box(ACTIV, 3, 0, 4, 1)
        tie(cell, 0, 0)
        self.assertAlmostEqual(cell.figures()["lu_b_um"], 3, delta=0.03)

    def test_nplus_without_a_tie_fails(self):
        with self.assertRaises(kit_rules.RuleError):
            Cell().box(ACTIV, 0, 0, 1, 1).figures()


class WideLines(unittest.TestCase):
    def test_space_beside_a_wide_line(self):
        cell = Cell().box(METAL1, 0, 0, 0.5, 3).box(METAL1, 0.8, 0, 1.0, 3)
        self.assertAlmostEqual(cell.figures()["metal1_w0.3_run1_space_um"], 0.3, places=3)

    def test_narrow_lines_are_not_wide(self):
        cell = Cell().box(METAL1, 0, 0, 0.25, 3).box(METAL1, 0.45, 0, 0.7, 3)
        self.assertIsNone(cell.figures()["metal1_w0.3_run1_space_um"])

    def test_short_run_is_left_out(self):
        cell = Cell().box(METAL2, 0, 0, 0.5, 0.8).box(METAL2, 0.75, 0, 1.0, 0.8)
        self.assertIsNone(cell.figures()["metal2_w0.39_run1_space_um"])

    def test_narrowest_of_two_in_both_orders(self):
        for left, right in ((0.3, 0.5), (0.5, 0.3)):
            with self.subTest(left=left):
                cell = (Cell().box(METAL2, 0, 0, 1, 5)
                        .box(METAL2, -left - 0.2, 0, -left, 5).box(METAL2, 1 + right, 0, 1.2 + right, 5))
                self.assertAlmostEqual(cell.figures()["metal2_w0.39_run1_space_um"], 0.3, places=3)


class Refusals(unittest.TestCase):
    def test_missing_file(self):
        self.assertEqual(kit_rules.main([os.path.join(os.path.dirname(__file__), "no_such.gds")]), 1)

    def test_garbled_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "garbled.gds")
            with open(path, "wb") as handle:
                handle.write(b"not a layout")
            self.assertEqual(kit_rules.main([path]), 1)


if __name__ == "__main__":
    unittest.main()
