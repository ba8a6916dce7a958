import importlib.util
import math
import os
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "tests", "cases"))

from model import stress  # noqa: E402

import stress_rings  # noqa: E402

DRAWN_RING = os.path.join(ROOT, "build", "gds", "input_ring.gds")
BENCH = os.path.join(ROOT, "benches", "stress.py")

# thermal voltage at 125 C and the larger Pi_D, typed in
VT_125C = 1.380649e-23 * 398.15 / 1.602176634e-19
PI_D = -14e-11


def bench_module():
    spec = importlib.util.spec_from_file_location("stress_bench", BENCH)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def sigma_xx(x_um, y_um):
    r_mm = math.hypot(x_um, y_um) / 1000
    return (-140 + 60 * r_mm ** 2) * 1e6


def unit_term(x_um, y_um, turn):
    """dIs/Is of a unit at a point of the die, with sigma_xx - sigma_yy = 0.4 sigma_xx."""
    along = 0.4 * sigma_xx(x_um, y_um)
    return PI_D * (along if turn == 0 else -along)


def hand_offset(plan, centre=(600.0, 0.0)):
    totals = {"A": 0.0, "B": 0.0}
    for _, column, row, side, turn in plan:
        totals[side] += 1 + unit_term(centre[0] + 10 * column, centre[1] + 10 * row, turn)
    return VT_125C * math.log(totals["A"] / totals["B"])


def run_bench(path):
    result = subprocess.run([sys.executable, BENCH, path], capture_output=True, text=True, cwd=ROOT)
    figures = dict((name, float(value)) for name, value in
                   re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, figures


def drawn_ring():
    if not os.path.isfile(DRAWN_RING):
        raise AssertionError(f"no {DRAWN_RING}: run make first")
    return DRAWN_RING


class Scratch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def ring(self, name, plan=stress_rings.PLAN, cut=None):
        path = os.path.join(self.folder.name, f"{name}.gds")
        stress_rings.write_ring(path, plan, cut)
        return path

    def path(self, name):
        return os.path.join(self.folder.name, name)


class Cancellation(Scratch):
    def test_linear_gradient_gives_zero(self):
        def gradient(x, y):
            return -100e6 + 20e3 * x - 35e3 * y, -40e6 + 5e3 * x + 12e3 * y

        units = stress.read_ring(self.ring("plan"))
        for centre in ((600.0, 0.0), (-250.0, 420.0)):
            with self.subTest(centre=centre):
                self.assertLess(abs(stress.ring_offset(units, PI_D, gradient, centre)), 1e-12)
        # the same field does show a turned unit
        turned = stress.read_ring(self.ring("turned", stress_rings.turned(stress_rings.PLAN, "S")))
        self.assertGreater(abs(stress.ring_offset(turned, PI_D, gradient)), 20e-6)

    def test_uniform_field_gives_zero(self):
        def uniform(x, y):
            return -120e6, -70e6

        units = stress.read_ring(self.ring("plan"))
        self.assertLess(abs(stress.ring_offset(units, PI_D, uniform)), 1e-12)
        turned = stress.read_ring(self.ring("turned", stress_rings.turned(stress_rings.PLAN, "S")))
        self.assertGreater(abs(stress.ring_offset(turned, PI_D, uniform)), 20e-6)

    def test_package_field_gives_zero_in_every_direction(self):
        units = stress.read_ring(self.ring("plan"))
        offset, _ = stress.worst_offset(units, PI_D)
        self.assertLess(abs(offset), 1e-12)


class Misturned(Scratch):
    def test_one_unit_turned_gives_the_predicted_offset_and_sign(self):
        # N and NE of side A, W and SE of side B, at 0 and 90 degrees
        for name, expected_sign in (("N", -1), ("NE", 1), ("W", 1), ("SE", -1)):
            with self.subTest(unit=name):
                _, column, row, side, turn = next(unit for unit in stress_rings.PLAN if unit[0] == name)
                units = stress.read_ring(self.ring(name, stress_rings.turned(stress_rings.PLAN, name)))
                found = next(unit for unit in units if unit.name == f"Q{name}")
                self.assertEqual(found.turn, 90 - turn)

                # the ring balances, so the side loses or gains twice the unit's term out of four
                change = -2 * unit_term(600.0 + 10 * column, 10.0 * row, turn)
                predicted = VT_125C * change / 4 * (1 if side == "A" else -1)
                offset = stress.ring_offset(units, PI_D, centre_um=(600.0, 0.0))
                self.assertAlmostEqual(offset / predicted, 1.0, delta=0.02)
                self.assertEqual(math.copysign(1, offset), expected_sign)
                self.assertGreater(abs(offset), 100e-6)

    def test_bench_edit_equals_a_ring_drawn_turned(self):
        bench = bench_module()
        plan_path = self.ring("plan")
        for name in ("N", "NE"):
            with self.subTest(unit=name):
                unit = next(unit for unit in stress.read_ring(plan_path) if unit.name == f"Q{name}")
                edited = self.path(f"edited_{name}.gds")
                bench.turn_unit(plan_path, edited, unit)
                plan = stress_rings.turned(stress_rings.PLAN, name)
                drawn = stress.read_ring(self.ring(f"drawn_{name}", plan))
                self.assertEqual(sorted(stress.read_ring(edited)), sorted(drawn))

    def test_worst_unit_does_not_depend_on_the_order_drawn(self):
        # a gradient that cancels on the ring, largest toward NE with the ring at 45 degrees
        def slope(x, y):
            return (-1e6 * (x + y - 600) if x + y > 300 else 0.0), 0.0

        bench = bench_module()
        for order in (stress_rings.PLAN, stress_rings.PLAN[::-1]):
            with self.subTest(first=order[0][0]):
                offset, name, _ = bench.misturned(self.ring(f"order_{order[0][0]}", order),
                                                  self.folder.name, PI_D, slope)
                self.assertEqual(name, "QNE")
                self.assertGreater(offset, 0)


class Placement(Scratch):
    def test_ring_turned_in_its_parent_reverses_a_misturned_offset(self):
        ring = self.ring("turned_N", stress_rings.turned(stress_rings.PLAN, "N"))
        parent = self.path("parent_90.gds")
        stress_rings.place_ring(ring, parent, 90)
        alone = stress.ring_offset(stress.read_placed_ring(ring), PI_D, centre_um=(600.0, 0.0))
        placed = stress.ring_offset(stress.read_placed_ring(parent), PI_D, centre_um=(600.0, 0.0))
        self.assertGreater(abs(alone), 100e-6)
        self.assertEqual(math.copysign(1, placed), -math.copysign(1, alone))
        self.assertAlmostEqual(placed / alone, -1.0, delta=0.05)

    def test_units_sit_where_the_parent_puts_them(self):
        ring = self.ring("plan")
        for angle, mirror in ((90, False), (0, True), (270, True)):
            with self.subTest(angle=angle, mirror=mirror):
                parent = self.path(f"parent_{angle}_{int(mirror)}.gds")
                stress_rings.place_ring(ring, parent, angle, mirror, 140.0, -60.0)
                placed = {unit.name: unit for unit in stress.read_placed_ring(parent)}
                trans = stress.db.DCplxTrans(1, angle, mirror, 140.0, -60.0)
                for unit in stress.read_ring(ring):
                    where = trans * stress.db.DPoint(unit.x, unit.y)
                    found = placed[unit.name]
                    self.assertAlmostEqual(found.x, where.x, places=3)
                    self.assertAlmostEqual(found.y, where.y, places=3)
                    self.assertEqual(found.turn, 90 - unit.turn if angle % 180 == 90 else unit.turn)
                    self.assertEqual(found.side, unit.side)
                self.assertLess(abs(stress.worst_offset(list(placed.values()), PI_D)[0]), 1e-12)

    def test_ring_placed_twice_fails(self):
        parent = self.path("parent_twice.gds")
        stress_rings.place_ring(self.ring("plan"), parent, 0)
        layout = stress.db.Layout()
        layout.read(parent)
        top = layout.cell("ota_core")
        top.insert(stress.db.DCellInstArray(layout.cell("input_ring").cell_index(),
                                            stress.db.DCplxTrans(1, 0, False, -200.0, 0.0)))
        layout.write(parent)
        with self.assertRaisesRegex(stress.RingError, "2 times"):
            stress.read_placed_ring(parent)


class Worst(Scratch):
    def test_largest_magnitude_wins_in_both_orders(self):
        units = stress.read_ring(self.ring("turned", stress_rings.turned(stress_rings.PLAN, "N")))
        for east, west, angle in ((-100e6, 200e6, 135.0), (200e6, -100e6, 0.0)):
            with self.subTest(east=east, west=west):
                def halves(x, y):
                    value = east if x > 300 else (west if x < -300 else 0.0)
                    return value, 0.6 * value

                offset, direction = stress.worst_offset(units, PI_D, halves)
                self.assertEqual(direction, angle)
                larger = max(east, west, key=abs)
                expected = stress.ring_offset(units, PI_D, lambda x, y: (larger, 0.6 * larger))
                self.assertAlmostEqual(offset, expected, delta=1e-12)


class Sides(Scratch):
    def test_swapped_sides_give_the_swapped_ring_offset(self):
        for first, second in (("N", "SE"), ("E", "N")):
            with self.subTest(units=(first, second)):
                plan = stress_rings.swapped(stress_rings.PLAN, first, second)
                units = stress.read_ring(self.ring(f"swapped_{first}_{second}", plan))
                sides = {unit.name: unit.side for unit in units}
                expected = {f"Q{name}": side for name, _, _, side, _ in plan}
                expected["QDUM"] = stress.DUMMY
                self.assertEqual(sides, expected)
                offset = stress.ring_offset(units, PI_D, centre_um=(600.0, 0.0))
                self.assertNotEqual(offset, 0.0)
                self.assertAlmostEqual(offset / hand_offset(plan), 1.0, delta=1e-6)
        self.assertGreater(abs(hand_offset(stress_rings.swapped(stress_rings.PLAN, "N", "SE"))), 200e-6)

    def test_missing_unit_fails(self):
        with self.assertRaisesRegex(stress.RingError, "side B has 3 units"):
            stress.read_ring(self.ring("missing", stress_rings.without(stress_rings.PLAN, "E")))

    def test_missing_unit_of_the_drawn_ring_fails(self):
        target = self.path("drawn_missing.gds")
        stress_rings.drop_unit(drawn_ring(), target, "QSW")
        with self.assertRaisesRegex(stress.RingError, "side A has 3 units"):
            stress.read_ring(target)

    def test_untraced_base_fails_naming_the_unit(self):
        with self.assertRaisesRegex(stress.RingError, "base of QN reaches no labelled net"):
            stress.read_ring(self.ring("cut", cut="N"))


class Inputs(Scratch):
    def test_garbled_file_fails(self):
        path = self.path("garbled.gds")
        with open(path, "w") as handle:
            handle.write("input_ring, eight units, 10 um pitch\n" * 20)
        with self.assertRaises(stress.RingError):
            stress.read_ring(path)
        result, figures = run_bench(path)
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(figures, {})

    def test_missing_file_fails(self):
        result, figures = run_bench(self.path("none.gds"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no such file", result.stdout)
        self.assertEqual(figures, {})

    def test_untraced_unit_stops_the_bench(self):
        result, figures = run_bench(self.ring("cut", cut="W"))
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("QW", result.stdout)
        self.assertNotIn("offset_uv", figures)


class DrawnRing(unittest.TestCase):
    def test_reader_finds_the_plan(self):
        units = stress.read_ring(drawn_ring())
        found = {unit.name: (unit.x, unit.y, unit.turn, unit.side) for unit in units
                 if unit.side != stress.DUMMY}
        self.assertEqual(found, {f"Q{name}": (10.0 * column, 10.0 * row, turn, side)
                                 for name, column, row, side, turn in stress_rings.ring_plan()})
        self.assertEqual(sum(unit.side == stress.DUMMY for unit in units), 17)

    def test_ring_as_placed_in_the_core(self):
        core = os.path.join(ROOT, "build", "gds", "ota_core.gds")
        if not os.path.isfile(core):
            raise AssertionError(f"no {core}: run make first")
        placed = stress.read_placed_ring(core)
        alone = {unit.name: unit for unit in stress.read_ring(drawn_ring())}
        self.assertEqual(sorted(unit.name for unit in placed), sorted(alone))
        self.assertEqual(sum(unit.side in stress.SIDE_NETS for unit in placed), 8)
        self.assertLess(abs(stress.worst_offset(placed, PI_D)[0]), 1e-12)

    def test_bench_figures(self):
        result, figures = run_bench(drawn_ring())
        self.assertEqual(result.returncode, 0, result.stdout + result.stderr)
        self.assertLess(figures["offset_uv"], 1e-3)
        self.assertLess(figures["offset_low_uv"], 1e-3)
        # a unit on an axis, turned from 0 degrees, 590 um from the die centre
        predicted = VT_125C * abs(unit_term(590.0, 0.0, 0)) / 2 * 1e6
        self.assertAlmostEqual(figures["misturned_uv"] / predicted, 1.0, delta=0.02)


if __name__ == "__main__":
    unittest.main()
