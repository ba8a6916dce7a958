import math
import os
from collections import namedtuple

import klayout.db as db

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
HOT_K = 398.15

PI_D_HIGH = -14e-11
PI_D_LOW = -10e-11

RING_DISTANCE_UM = 600.0

UNIT_CELL = "npn13G2"
RING_CELL = "input_ring"
EMITTER_WINDOW = (33, 0)
TERMINAL_TEXT = (63, 0)

# conductors from Metal1 to Metal4, each with the layer of its labels
METALS = [("Metal1", (8, 0), (8, 25)), ("Metal2", (10, 0), (10, 25)),
          ("Metal3", (30, 0), (30, 25)), ("Metal4", (50, 0), (50, 25))]
VIAS = [("Via1", (19, 0)), ("Via2", (29, 0)), ("Via3", (49, 0))]

SIDE_NETS = {"A": ("bp", "cp"), "B": ("bn", "cn")}
EMITTER_NET = "e"
DUMMY_NET = "avss"
DUMMY = "dummy"
TERMINALS = {"B": "base", "C": "collector", "E": "emitter"}

# emitter centre in um in the ring cell's frame, and turn 0 with the emitter's long axis along y
Unit = namedtuple("Unit", "name x y turn side")


class RingError(Exception):
    pass


def open_layout(path):
    if not os.path.isfile(path):
        raise RingError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RingError(f"{path}: not a readable layout ({str(error).strip()})") from None
    return layout


def ring_cell(layout, name=None):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise RingError(f"no cell {name} in the layout")
        return cell
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RingError(f"the layout has {len(tops)} top cells; name the ring cell")
    return tops[0]


def emitter_window(layout, unit_cell):
    """The emitter window of the unit cell, a box in um in the cell's frame."""
    layer = layout.find_layer(*EMITTER_WINDOW)
    window = db.Region() if layer is None else db.Region(unit_cell.begin_shapes_rec(layer))
    window.merge()
    if window.count() != 1 or not window[0].is_box():
        raise RingError(f"{unit_cell.name} has {window.count()} emitter windows on "
                        f"{EMITTER_WINDOW[0]}/{EMITTER_WINDOW[1]}, not one box")
    return window.bbox().to_dtype(layout.dbu)


def terminal_points(layout, unit_cell):
    """Where the unit cell's texts B, C and E sit, in um in the cell's frame."""
    layer = layout.find_layer(*TERMINAL_TEXT)
    found = {}
    if layer is not None:
        shapes = unit_cell.begin_shapes_rec(layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text() and shape.text_string in TERMINALS:
                text = shape.text.transformed(shapes.trans())
                found.setdefault(shape.text_string, []).append(
                    db.DPoint(text.x * layout.dbu, text.y * layout.dbu))
            shapes.next()
    for terminal in TERMINALS:
        if len(found.get(terminal, [])) != 1:
            raise RingError(f"{unit_cell.name} has {len(found.get(terminal, []))} texts "
                            f"{terminal} on {TERMINAL_TEXT[0]}/{TERMINAL_TEXT[1]}, not one")
    return {terminal: points[0] for terminal, points in found.items()}


def connectivity(layout, ring):
    """Nets of Metal1 to Metal4 joined through their vias, and the layer to probe for each metal."""
    nets = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, ring, []))
    stack = []
    probes = {}
    for (metal, metal_layer, _), via in zip(METALS, VIAS + [None]):
        probes[metal] = nets.make_layer(layout.layer(*metal_layer), metal)
        stack.append(probes[metal])
        if via is not None:
            stack.append(nets.make_layer(layout.layer(*via[1]), via[0]))
    for layer in stack:
        nets.connect(layer)
    for lower, upper in zip(stack, stack[1:]):
        nets.connect(lower, upper)
    nets.extract_netlist()
    return nets, probes


def net_key(net):
    return net.circuit().cell_index, net.cluster_id


def net_labels(layout, ring, nets, probes):
    """The names that the ring cell's own labels give to the nets they sit on."""
    labels = {}
    for metal, _, text_layer in METALS:
        layer = layout.find_layer(*text_layer)
        if layer is None:
            continue
        for shape in ring.shapes(layer).each():
            if not shape.is_text():
                continue
            point = db.DPoint(shape.text.x * layout.dbu, shape.text.y * layout.dbu)
            net = nets.probe_net(probes[metal], point)
            if net is None:
                raise RingError(f"label {shape.text_string} at ({point.x:.3f}, {point.y:.3f}) "
                                f"sits on no {metal}")
            labels.setdefault(net_key(net), set()).add(shape.text_string)
    return labels


def placements(layout, ring, unit_cell):
    """Each instance of the unit cell under the ring: its name and its transformation in um."""
    found = db.RecursiveInstanceIterator(layout, ring)
    found.targets = [unit_cell.cell_index()]
    found.all_targets_enabled = False
    while not found.at_end():
        trans = found.dtrans() * found.inst_dtrans()
        name = found.current_inst_element().inst().property(61)
        yield name, trans
        found.next()


def traced_net(name, terminal, point, nets, probes, labels):
    net = nets.probe_net(probes["Metal1"], point)
    what = f"{TERMINALS[terminal]} of {name}"
    if net is None:
        raise RingError(f"the {what} lies on no Metal1 at ({point.x:.3f}, {point.y:.3f})")
    names = labels.get(net_key(net), set())
    if not names:
        raise RingError(f"the {what} reaches no labelled net")
    if len(names) > 1:
        raise RingError(f"the {what} reaches a net labelled {' and '.join(sorted(names))}")
    return next(iter(names))


def side_of(name, base, collector, emitter):
    for side, (base_net, collector_net) in SIDE_NETS.items():
        if (base, collector, emitter) == (base_net, collector_net, EMITTER_NET):
            return side
    if base == collector == emitter == DUMMY_NET:
        return DUMMY
    raise RingError(f"{name} has its base on {base}, collector on {collector} and emitter on "
                    f"{emitter}, which is neither side A, side B nor a dummy")


def ring_units(layout, ring):
    """Every npn13G2 of the ring cell, as Units in the ring's own frame, with
    sides traced from the drawn metal."""
    unit_cell = layout.cell(UNIT_CELL)
    if unit_cell is None:
        raise RingError(f"the layout holds no {UNIT_CELL} cell")
    window = emitter_window(layout, unit_cell)
    terminals = terminal_points(layout, unit_cell)
    nets, probes = connectivity(layout, ring)
    labels = net_labels(layout, ring, nets, probes)

    units = []
    for name, trans in placements(layout, ring, unit_cell):
        emitter = window.transformed(trans)
        name = name or f"{UNIT_CELL} at ({emitter.center().x:.3f}, {emitter.center().y:.3f})"
        if not trans.is_ortho() or emitter.width() == emitter.height():
            raise RingError(f"{name}: the emitter window has no long axis along x or y")
        turn = 90 if emitter.width() > emitter.height() else 0
        reached = {terminal: traced_net(name, terminal, trans * point, nets, probes, labels)
                   for terminal, point in terminals.items()}
        side = side_of(name, reached["B"], reached["C"], reached["E"])
        units.append(Unit(name, emitter.center().x, emitter.center().y, turn, side))

    for side in SIDE_NETS:
        members = [unit.name for unit in units if unit.side == side]
        if len(members) != 4:
            raise RingError(f"side {side} has {len(members)} units ({', '.join(members) or 'none'}), "
                            f"not four")
    return units


def read_ring(path, cell_name=None):
    """The ring as drawn in its own cell: the layout's top cell, or the cell named."""
    layout = open_layout(path)
    return ring_units(layout, ring_cell(layout, cell_name))


def ring_placement(layout, ring):
    """The ring instance's transformation into the layout's top cell, in um."""
    top = ring_cell(layout)
    if top.cell_index() == ring.cell_index():
        return db.DCplxTrans()
    found = db.RecursiveInstanceIterator(layout, top)
    found.targets = [ring.cell_index()]
    found.all_targets_enabled = False
    placed = []
    while not found.at_end():
        placed.append(found.dtrans() * found.inst_dtrans())
        found.next()
    if len(placed) != 1:
        raise RingError(f"{top.name} places {ring.name} {len(placed)} times, not once")
    if not placed[0].is_ortho() or placed[0].mag != 1:
        raise RingError(f"{top.name} places {ring.name} at {placed[0]}, which is no right-angle turn")
    return placed[0]


def read_placed_ring(path, ring_name=RING_CELL):
    """The ring as it will be made: its units moved and turned with the ring
    instance into the top cell's frame. A mirror keeps each emitter's axis, and
    a quarter turn exchanges the axes."""
    layout = open_layout(path)
    ring = layout.cell(ring_name)
    if ring is None:
        raise RingError(f"{path} holds no {ring_name} cell")
    trans = ring_placement(layout, ring)
    quarter = round(trans.angle) % 180 == 90
    units = []
    for unit in ring_units(layout, ring):
        centre = trans * db.DPoint(unit.x, unit.y)
        turn = 90 - unit.turn if quarter else unit.turn
        units.append(Unit(unit.name, centre.x, centre.y, turn, unit.side))
    return units


def die_stress(x_um, y_um):
    """sigma_xx and sigma_yy in Pa at a point given in um from the die centre."""
    r_mm = math.hypot(x_um, y_um) / 1000
    sigma_xx = (-140 + 60 * r_mm ** 2) * 1e6
    return sigma_xx, 0.6 * sigma_xx


def saturation_shift(turn, pi_d, sigma_xx, sigma_yy):
    """dIs/Is of a unit; a unit turned 90 degrees sees the two stresses exchanged."""
    if turn == 0:
        return pi_d * (sigma_xx - sigma_yy)
    if turn == 90:
        return pi_d * (sigma_yy - sigma_xx)
    raise ValueError(f"turn {turn} is neither 0 nor 90 degrees")


def thermal_voltage(kelvin=HOT_K):
    return BOLTZMANN * kelvin / CHARGE


def ring_centre(units):
    members = [unit for unit in units if unit.side in SIDE_NETS]
    return (sum(unit.x for unit in members) / len(members),
            sum(unit.y for unit in members) / len(members))


def ring_offset(units, pi_d, field=die_stress, centre_um=(RING_DISTANCE_UM, 0.0), kelvin=HOT_K):
    """Input offset in V with the ring's centre at centre_um in the die's frame.

    The offset is Vt ln(Is_A / Is_B), positive when side A (bases on bp,
    collectors on cp) has the larger summed saturation current.
    """
    middle_x, middle_y = ring_centre(units)
    totals = {side: 0.0 for side in SIDE_NETS}
    for unit in units:
        if unit.side not in totals:
            continue
        sigma_xx, sigma_yy = field(centre_um[0] + unit.x - middle_x, centre_um[1] + unit.y - middle_y)
        totals[unit.side] += 1 + saturation_shift(unit.turn, pi_d, sigma_xx, sigma_yy)
    return thermal_voltage(kelvin) * math.log(totals["A"] / totals["B"])


def worst_offset(units, pi_d, field=die_stress, distance_um=RING_DISTANCE_UM, directions=8,
                 kelvin=HOT_K):
    """The offset of largest magnitude over ring directions from the die centre, and that direction."""
    worst = None
    for step in range(directions):
        angle = 360.0 * step / directions
        centre = (distance_um * math.cos(math.radians(angle)),
                  distance_um * math.sin(math.radians(angle)))
        offset = ring_offset(units, pi_d, field, centre, kelvin)
        if worst is None or abs(offset) > abs(worst[0]):
            worst = (offset, angle)
    return worst
