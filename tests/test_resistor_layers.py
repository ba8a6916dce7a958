import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))

import klayout.db as db  # noqa: E402

import resistor_layers  # noqa: E402


def write(path, cells):
    """cells: name -> list of (layer, box) in dbu."""
    layout = db.Layout()
    top = layout.create_cell("top")
    for name, shapes in cells.items():
        cell = layout.create_cell(name)
        for layer, box in shapes:
            cell.shapes(layout.layer(*layer)).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(path)


def area(path, cell_name, layer):
    layout = db.Layout()
    layout.read(path)
    index = layout.find_layer(*layer)
    if index is None:
        return 0
    return db.Region(layout.cell(cell_name).shapes(index)).area()


class Mend(unittest.TestCase):
    def test_rhigh_gets_nsd_and_extblock_rppd_only_extblock(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.gds")
            write(path, {"rhigh_A": [(resistor_layers.PSD, (0, 0, 500, 4000))],
                         "rppd_B": [(resistor_layers.PSD, (0, 0, 1000, 2000))],
                         "nmos_C": [(resistor_layers.PSD, (0, 0, 300, 300))]})
            self.assertEqual(sorted(resistor_layers.mend(path)), ["rhigh_A", "rppd_B"])
            self.assertEqual(area(path, "rhigh_A", resistor_layers.NSD), 500 * 4000)
            self.assertEqual(area(path, "rhigh_A", resistor_layers.EXTBLOCK), 500 * 4000)
            self.assertEqual(area(path, "rppd_B", resistor_layers.EXTBLOCK), 1000 * 2000)
            self.assertEqual(area(path, "rppd_B", resistor_layers.NSD), 0)
            self.assertEqual(area(path, "nmos_C", resistor_layers.EXTBLOCK), 0)

    def test_second_mend_adds_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.gds")
            write(path, {"rhigh_A": [(resistor_layers.PSD, (0, 0, 500, 4000))]})
            self.assertEqual(resistor_layers.mend(path), ["rhigh_A"])
            self.assertEqual(resistor_layers.mend(path), [])
            layout = db.Layout()
            layout.read(path)
            shapes = layout.cell("rhigh_A").shapes(layout.find_layer(*resistor_layers.NSD))
            self.assertEqual(shapes.size(), 1)

    def test_resistor_without_psd_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "cell.gds")
            write(path, {"rhigh_A": [((8, 0), (0, 0, 500, 4000))]})
            self.assertEqual(resistor_layers.main([path]), 1)

    def test_missing_file(self):
        self.assertEqual(resistor_layers.main([os.path.join(os.path.dirname(__file__), "no.gds")]), 1)


if __name__ == "__main__":
    unittest.main()
