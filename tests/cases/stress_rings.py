import importlib.util
import os

import klayout.db as db

KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref",
                       "sg13g2_pr", "gds", "sg13g2_pr.gds")

METAL1, VIA1, METAL2, VIA2 = (8, 0), (19, 0), (10, 0), (29, 0)
METAL3, VIA3, METAL4 = (30, 0), (49, 0), (50, 0)
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}

PITCH = 10.0


def ring_plan():
    """The ring plan of cells/input_ring.py: name, column, row, side, turn in degrees."""
    spec = importlib.util.spec_from_file_location(
        "input_ring", os.path.join(os.path.dirname(__file__), "..", "..", "cells", "input_ring.py"))
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module.UNITS


PLAN = ring_plan()

# unit wiring in the frame of a unit at 0 degrees, emitter at the origin
COLLECTOR_STUB = [(-2.15, 0.98, -0.9, 1.28), (-2.15, 0.98, -1.85, 2.2)]
BASE_STUB = [(0.9, -1.29, 2.15, -0.99), (1.85, -2.2, 2.15, -0.99)]
COLLECTOR_TAP = (-2.0, 2.0)
BASE_TAP = (2.0, -2.0)
DUMMY_TIE = (-0.35, -1.26, 0.35, 1.25)

TRACK_STEP = 0.8
WIRE = 0.3
PAD = 0.4
VIA = 0.19
BAR_Y = {"bp": -22.0, "bn": 22.0, "cp": -24.0, "cn": 24.0}
BAR_LAYER = {"bp": METAL3, "bn": METAL3, "cp": METAL4, "cn": METAL4}
BAR_HALF_LENGTH = 16.0


def swapped(plan, first, second):
    """The plan with the sides of two units exchanged."""
    sides = {name: side for name, _, _, side, _ in plan}
    exchange = {first: sides[second], second: sides[first]}
    return [(name, column, row, exchange.get(name, side), turn) for name, column, row, side, turn in plan]


def turned(plan, name):
    """The plan with one unit turned the wrong way."""
    return [(unit, column, row, side, 90 - turn if unit == name else turn)
            for unit, column, row, side, turn in plan]


def without(plan, name):
    return [unit for unit in plan if unit[0] != name]


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        kit = db.Layout()
        kit.read(KIT_GDS)
        self.unit = self.layout.create_cell("npn13G2")
        self.unit.copy_tree(kit.cell("npn13G2"))
        self.ring = self.layout.create_cell("input_ring")

    def box(self, layer, x1, y1, x2, y2):
        self.ring.shapes(self.layout.layer(*layer)).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def segment(self, layer, x1, y1, x2, y2, width=WIRE):
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def square(self, layers, x, y, half=PAD / 2):
        for layer in layers:
            self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, name, x, y):
        self.ring.shapes(self.layout.layer(*TEXT[layer])).insert(db.DText(name, x, y))

    def place(self, name, x, y, turn):
        instance = self.ring.insert(db.DCellInstArray(self.unit.cell_index(),
                                                      db.DCplxTrans(1, turn, False, x, y)))
        instance.set_property(61, f"Q{name}")

    def local_box(self, x, y, turn, rect):
        # a unit turned 90 degrees has its wiring mirrored about y = -x
        x1, y1, x2, y2 = rect
        if turn == 90:
            x1, y1, x2, y2 = -y1, -x1, -y2, -x2
        self.box(METAL1, x + x1, y + y1, x + x2, y + y2)

    def write(self, path):
        self.layout.write(path)


# Each unit's Metal1 stubs are those of layout/input_ring.tcl, so its taps stay
# put when it turns. Every unit then has a track of its own from each tap,
# bases on Metal3 and collectors on Metal4, to a bar in the south (bp, cp) or
# the north (bn, cn), and no two tracks cross whatever sides the plan gives.
def write_ring(path, plan=PLAN, cut=None):
    """Draws the ring of plan around a centre dummy; cut names a unit whose base tap has no Via1."""
    drawing = Drawing()

    drawing.place("DUM", 0.0, 0.0, 90)
    drawing.local_box(0.0, 0.0, 90, DUMMY_TIE)
    drawing.label(METAL1, "avss", 0.0, 0.0)

    for name, column, row, side, turn in plan:
        x, y = column * PITCH, row * PITCH
        drawing.place(name, x, y, turn)
        for rect in COLLECTOR_STUB + BASE_STUB:
            drawing.local_box(x, y, turn, rect)
        base_net, collector_net = {"A": ("bp", "cp"), "B": ("bn", "cn")}[side]
        track = TRACK_STEP * (1 - row)

        # base: tap, jog east on Metal2, track on Metal3
        tap_x, tap_y = x + BASE_TAP[0], y + BASE_TAP[1]
        end_x = tap_x + track
        drawing.square([METAL1, METAL2], tap_x, tap_y)
        if name != cut:
            drawing.square([VIA1], tap_x, tap_y, VIA / 2)
        drawing.segment(METAL2, tap_x, tap_y, end_x, tap_y)
        drawing.square([METAL2, METAL3], end_x, tap_y)
        drawing.square([VIA2], end_x, tap_y, VIA / 2)
        drawing.segment(METAL3, end_x, tap_y, end_x, BAR_Y[base_net])

        # collector: tap, jog west on Metal2, track on Metal4
        tap_x, tap_y = x + COLLECTOR_TAP[0], y + COLLECTOR_TAP[1]
        end_x = tap_x - track
        drawing.square([METAL1, METAL2], tap_x, tap_y)
        drawing.square([VIA1], tap_x, tap_y, VIA / 2)
        drawing.segment(METAL2, tap_x, tap_y, end_x, tap_y)
        drawing.square([METAL2, METAL3, METAL4], end_x, tap_y)
        drawing.square([VIA2, VIA3], end_x, tap_y, VIA / 2)
        drawing.segment(METAL4, end_x, tap_y, end_x, BAR_Y[collector_net])

    # emitter loop through the ring on Metal2
    corners = [(-PITCH, PITCH), (PITCH, PITCH), (PITCH, -PITCH), (-PITCH, -PITCH), (-PITCH, PITCH)]
    for (x1, y1), (x2, y2) in zip(corners, corners[1:]):
        drawing.segment(METAL2, x1, y1, x2, y2, 0.8)
    drawing.label(METAL2, "e", PITCH, PITCH / 2)

    for net, y in BAR_Y.items():
        drawing.segment(BAR_LAYER[net], -BAR_HALF_LENGTH, y, BAR_HALF_LENGTH, y, 0.6)
        drawing.label(BAR_LAYER[net], net, 0.0, y)

    drawing.write(path)


def drop_unit(source, target, name):
    """Copies a ring without the unit of that instance name."""
    layout = db.Layout()
    layout.read(source)
    ring = layout.top_cell()
    chosen = [instance for instance in ring.each_inst() if instance.property(61) == name]
    if len(chosen) != 1:
        raise ValueError(f"{source} has {len(chosen)} units named {name}")
    chosen[0].delete()
    layout.write(target)


def place_ring(source, target, angle, mirror=False, x=140.0, y=-60.0):
    """Copies a ring into a parent cell, placed turned by angle degrees (and mirrored) at x, y."""
    layout = db.Layout()
    layout.read(source)
    ring = layout.cell("input_ring")
    parent = layout.create_cell("ota_core")
    parent.insert(db.DCellInstArray(ring.cell_index(), db.DCplxTrans(1, angle, mirror, x, y)))
    layout.write(target)
