import os
import sys
import tempfile

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))

from model import stress  # noqa: E402

WIRING = (8, 0)


def turn_unit(source, target, unit):
    """Writes a copy of the ring with one unit's emitter axis turned 90 degrees about its centre.

    The unit's own Metal1 wiring turns with it, mirrored about the line y = -x
    through the emitter as the ring's script draws a turned unit, so its taps
    stay where the buses meet them.
    """
    layout = stress.open_layout(source)
    ring = stress.ring_cell(layout, stress.RING_CELL)
    window = stress.emitter_window(layout, layout.cell(stress.UNIT_CELL))
    centre = db.DVector(unit.x, unit.y)

    chosen = []
    for instance in ring.each_inst():
        if instance.cell.name != stress.UNIT_CELL:
            continue
        middle = window.transformed(instance.dcplx_trans).center()
        if abs(middle.x - unit.x) < 1e-3 and abs(middle.y - unit.y) < 1e-3:
            chosen.append(instance)
    if len(chosen) != 1:
        raise stress.RingError(f"{len(chosen)} units of {source} sit at {unit.name}, not one")
    instance = chosen[0]

    footprint = instance.dbbox()
    spin = db.DCplxTrans(1, 90 if unit.turn == 0 else -90, False, 0, 0)
    mirror = db.DCplxTrans(db.DTrans.M135)
    about = db.DCplxTrans(centre)
    instance.dcplx_trans = about * spin * about.inverted() * instance.dcplx_trans

    layer = layout.find_layer(*WIRING)
    moved = 0
    if layer is not None:
        shapes = ring.shapes(layer)
        for shape in list(shapes.each()):
            if footprint.contains(shape.dbbox().p1) and footprint.contains(shape.dbbox().p2):
                shape.transform(about * mirror * about.inverted())
                moved += 1
    if moved == 0:
        raise stress.RingError(f"{unit.name} has no Metal1 wiring of its own to turn")
    layout.write(target)


def misturned(path, folder, pi_d, field=stress.die_stress):
    """The worst offset over the rings with one unit turned the wrong way in the
    ring cell, each read as placed: (offset, unit, direction)."""
    worst = None
    for unit in stress.read_ring(path, stress.RING_CELL):
        if unit.side not in stress.SIDE_NETS:
            continue
        copy = os.path.join(folder, f"misturned_{unit.name}.gds")
        turn_unit(path, copy, unit)
        drawn = stress.read_ring(copy, stress.RING_CELL)
        turned = [other for other in drawn if (other.x, other.y) == (unit.x, unit.y)]
        if len(turned) != 1 or turned[0].turn == unit.turn:
            raise stress.RingError(f"{copy}: the reader does not find {unit.name} turned")
        offset, angle = stress.worst_offset(stress.read_placed_ring(copy), pi_d, field)
        if worst is None or abs(offset) > abs(worst[0]):
            worst = (offset, unit.name, angle)
    return worst


def main(arguments):
    if len(arguments) != 1:
        print("usage: python3 benches/stress.py LAYOUT.gds")
        return 2
    path = arguments[0]
    try:
        units = stress.read_placed_ring(path)
        for unit in units:
            if unit.side in stress.SIDE_NETS:
                print(f"unit {unit.name} at ({unit.x:.3f}, {unit.y:.3f}) um, {unit.turn} deg, "
                      f"side {unit.side}")
        print(f"{sum(unit.side == stress.DUMMY for unit in units)} dummies")

        offset, angle = stress.worst_offset(units, stress.PI_D_HIGH)
        low, low_angle = stress.worst_offset(units, stress.PI_D_LOW)
        print(f"offset_uv = {abs(offset) * 1e6:.4f}")
        print(f"offset_signed_uv = {offset * 1e6:.4f}")
        print(f"worst direction {angle:.0f} deg from the die centre, {low_angle:.0f} deg at the low Pi_D")
        print(f"offset_low_uv = {abs(low) * 1e6:.4f}")

        # the turned copies go beside the run's log when signoff runs the bench
        folder = os.environ.get("SIGNOFF_DIR")
        if folder:
            worst = misturned(path, folder, stress.PI_D_HIGH)
        else:
            with tempfile.TemporaryDirectory() as scratch:
                worst = misturned(path, scratch, stress.PI_D_HIGH)
        turned_offset, turned_name, turned_angle = worst
        print(f"misturned_uv = {abs(turned_offset) * 1e6:.4f}")
        print(f"misturned unit {turned_name}, ring at {turned_angle:.0f} deg from the die centre, "
              f"signed {turned_offset * 1e6:.4f} uV")
    except stress.RingError as error:
        print(f"stress: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
