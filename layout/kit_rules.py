"""Two of the kit's rules measured on a drawn cell, printed as figures.

The kit's DRC deck, run by signoff, is the gate; this script only measures how
close the cell comes to each rule:

- LU.b: the largest distance from any part of N+ Activ in the p-well to a
  pSD p-well tie (the rule allows 20 um),
- the wide-line spacing rules: the narrowest space beside a wide line over a
  run above the rule's (Metal1 wider than 0.3 um over 1 um needs 0.22 um,
  Metal2 to Metal5 wider than 0.39 um over 1 um need 0.24 um, any of them
  wider than 10 um over 10 um needs 0.6 um, TopMetal2 wider than 5 um over
  50 um needs 5 um).
"""

import argparse
import math
import sys

import klayout.db as db

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

# layer, width above which a line is wide (um), parallel run (um), rule (um)
WIDE_RULES = [
    ("Metal1", (8, 0), 0.3, 1.0, 0.22),
    ("Metal2", (10, 0), 0.39, 1.0, 0.24),
    ("Metal3", (30, 0), 0.39, 1.0, 0.24),
    ("Metal4", (50, 0), 0.39, 1.0, 0.24),
    ("Metal5", (67, 0), 0.39, 1.0, 0.24),
    ("Metal1", (8, 0), 10.0, 10.0, 0.6),
    ("Metal2", (10, 0), 10.0, 10.0, 0.6),
    ("Metal3", (30, 0), 10.0, 10.0, 0.6),
    ("Metal4", (50, 0), 10.0, 10.0, 0.6),
    ("Metal5", (67, 0), 10.0, 10.0, 0.6),
    ("TopMetal2", (134, 0), 5.0, 50.0, 5.0),
]

# neighbours farther than this from a wide line are not looked for
SEARCH_UM = 5.0
# the circle that grows the ties is a polygon of this many sides
CIRCLE_SIDES = 64
RESOLUTION_UM = 0.01


class RuleError(Exception):
    pass


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def circle(radius):
    # the polygon's sides touch the circle, so a covered point lies within radius
    outer = radius / math.cos(math.pi / CIRCLE_SIDES)
    points = [db.Point(round(outer * math.cos(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)),
                       round(outer * math.sin(2 * math.pi * (k + 0.5) / CIRCLE_SIDES)))
              for k in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def latchup_distance(layout, cell):
    """Largest distance in um from N+ Activ in the p-well to a p-well tie, or None."""
    dbu = layout.dbu
    activ = region(layout, cell, ACTIV)
    psd = region(layout, cell, PSD)
    pwell = (db.Region(cell.bbox().enlarged(1, 1))
             - region(layout, cell, NWELL) - region(layout, cell, PWELL_BLOCK))
    nplus = (activ - psd - region(layout, cell, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    if nplus.is_empty():
        return None
    if ties.is_empty():
        raise RuleError("N+ Activ in the p-well, but no p-well tie in the cell")

    def covered(distance_um):
        radius = round(distance_um / dbu)
        return (nplus - ties.minkowski_sum(circle(radius))).is_empty()

    low, high = 0.0, max(cell.bbox().width(), cell.bbox().height()) * dbu
    if not covered(high):
        raise RuleError("no distance covers the N+ Activ")
    while high - low > RESOLUTION_UM:
        middle = 0.5 * (low + high)
        if covered(middle):
            high = middle
        else:
            low = middle
    return high


def wide_line_space(layout, cell, layer, width_um, run_um):
    """Narrowest space in um beside a line wider than width_um over run_um, or None."""
    dbu = layout.dbu
    metal = region(layout, cell, layer)
    half = round(0.5 * width_um / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None
    # each line against the others, since its own wide part coincides with it
    narrowest = None
    for line in metal.merged().each():
        own = db.Region(line)
        part = wide & own
        if part.is_empty():
            continue
        pairs = (metal - own).separation_check(part, round(SEARCH_UM / dbu),
                                               min_projection=round(run_um / dbu) + 1)
        for pair in pairs.each():
            if narrowest is None or pair.distance() < narrowest:
                narrowest = pair.distance()
    return None if narrowest is None else narrowest * dbu


def figures(path, cell_name=None):
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise RuleError(f"cannot read {path}: {error}") from None
    if cell_name:
        cell = layout.cell(cell_name)
        if cell is None:
            raise RuleError(f"{path} has no cell {cell_name}")
    else:
        tops = layout.top_cells()
        if len(tops) != 1:
            raise RuleError(f"{path} has {len(tops)} top cells; name one")
        cell = tops[0]
    if cell.bbox().empty():
        raise RuleError(f"{cell.name} is empty")

    result = {"cell": cell.name, "lu_b_um": latchup_distance(layout, cell)}
    for name, layer, width, run, _ in WIDE_RULES:
        key = f"{name.lower()}_w{width:g}_run{run:g}_space_um"
        result[key] = wide_line_space(layout, cell, layer, width, run)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("--cell")
    arguments = parser.parse_args(argv)
    try:
        result = figures(arguments.gds, arguments.cell)
    except RuleError as error:
        print(f"kit_rules: {error}", file=sys.stderr)
        return 1
    rules = {f"{name.lower()}_w{width:g}_run{run:g}_space_um": rule
             for name, _, width, run, rule in WIDE_RULES}
    print(f"cell {result.pop('cell')}")
    for key, value in result.items():
        limit = "20 um at most" if key == "lu_b_um" else f"{rules[key]} um at least"
        if value is None:
            print(f"{key}: nothing to measure (rule: {limit})")
        else:
            print(f"{key} = {value:.3f} (rule: {limit})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
