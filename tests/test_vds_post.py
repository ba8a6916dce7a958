import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "post"))

import vds  # noqa: E402


def table(*blocks):
    """ngspice's show layout: device, model and vds rows, a blank line between blocks."""
    text = " PSP103VA: A simulator independent device loaded with OSDI\n"
    for names, values in blocks:
        text += "     device " + " ".join(names) + "\n"
        text += "      model " + " ".join(name[2:] for name in names) + "\n"
        text += "        vds " + " ".join(values) + "\n\n"
    return text


def run(text):
    with tempfile.TemporaryDirectory() as folder:
        path = os.path.join(folder, "vds_table.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return vds.figures(vds.read_table(path))


class KnownAnswer(unittest.TestCase):
    def test_largest_in_both_orders(self):
        names = ["n.xdut.xbody.xref.xm", "n.xdut.xbody.xcomp.x"]
        first = run(table((names, ["3.6", "1.2"])))
        second = run(table((names, ["1.2", "3.6"])))
        self.assertEqual(first["hv_vds_max_v"], 3.6)
        self.assertEqual(second["hv_vds_max_v"], 3.6)
        self.assertEqual(first["hv_devices"], 2)

    def test_negative_reads_as_magnitude(self):
        result = run(table((["n.xdut.xbody.xref.xm", "n.xdut.xbody.xdac.xm"], ["-3.3", "2.0"])))
        self.assertEqual(result["hv_vds_max_v"], 3.3)

    def test_thin_oxide_buffers_are_left_out(self):
        result = run(table((["n.xdut.xbody.xbuf_tr", "n.xdut.xbody.xref.xm"], ["4.0", "3.0"])))
        self.assertEqual(result["hv_vds_max_v"], 3.0)
        self.assertEqual(result["hv_devices"], 1)

    def test_devices_without_vds_are_skipped(self):
        result = run(table((["n.xdut.xbody.xref.xr2", "n.xdut.xbody.xref.xm"],
                            ["?????????", "2.5"])))
        self.assertEqual(result["hv_devices"], 1)

    def test_blocks_add_up(self):
        result = run(table((["n.a", "n.b"], ["1.0", "2.0"]), (["n.c"], ["2.9"])))
        self.assertEqual(result["hv_vds_max_v"], 2.9)
        self.assertEqual(result["hv_devices"], 3)


class Refusals(unittest.TestCase):
    def test_garbled_value(self):
        with self.assertRaises(vds.TableError):
            run(table((["n.a"], ["3.x"])))

    def test_short_row(self):
        with self.assertRaises(vds.TableError):
            run(table((["n.a", "n.b"], ["3.0"])))

    def test_no_thick_oxide_device(self):
        with self.assertRaises(vds.TableError):
            run(table((["n.xdut.xbody.xbuf_tr"], ["1.2"])))

    def test_empty_table(self):
        with self.assertRaises(vds.TableError):
            run(" PSP103VA: A simulator independent device loaded with OSDI\n")

    def test_missing_file(self):
        self.assertEqual(vds.main([os.path.join(os.path.dirname(__file__), "no_such_table.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
