import importlib.util
import os
import re
import unittest

ROOT = os.path.join(os.path.dirname(__file__), "..")


def schematic_plan():
    spec = importlib.util.spec_from_file_location("input_ring", os.path.join(ROOT, "cells", "input_ring.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.UNITS


def layout_plan(path=os.path.join(ROOT, "layout", "input_ring.tcl")):
    with open(path) as handle:
        text = handle.read()
    found = re.findall(r"^set ring \{\n(.*?)^\}", text, re.MULTILINE | re.DOTALL)
    if len(found) != 1:
        raise ValueError(f"{path} holds {len(found)} ring tables, not one")
    units = []
    for line in found[0].splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 5:
            raise ValueError(f"ring table line with {len(fields)} fields: {line.strip()}")
        name, column, row, side, turn = fields
        units.append((name, int(column), int(row), side, int(turn)))
    return units


class RingPlan(unittest.TestCase):
    def test_layout_table_equals_schematic_plan(self):
        self.assertEqual(layout_plan(), schematic_plan())

    def test_each_side_has_two_units_of_each_turn(self):
        for side in "AB":
            with self.subTest(side=side):
                turns = sorted(turn for _, _, _, unit_side, turn in layout_plan() if unit_side == side)
                self.assertEqual(turns, [0, 0, 90, 90])


if __name__ == "__main__":
    unittest.main()
