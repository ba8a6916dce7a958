"""Adds the implant layers that Magic leaves out of its poly resistors."""

import sys

import klayout.db as db

PSD = (14, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)

# the kit's PCells draw these over the resistor's pSD; Magic names its cells after the device
ADDED = {"rhigh_": [NSD, EXTBLOCK], "rppd_": [EXTBLOCK]}


def mend(path):
    layout = db.Layout()
    layout.read(path)
    psd = layout.layer(*PSD)
    mended = []
    for cell in layout.each_cell():
        for prefix, layers in ADDED.items():
            if not cell.name.startswith(prefix):
                continue
            region = db.Region(cell.shapes(psd))
            if region.is_empty():
                raise ValueError(f"{cell.name} has no pSD")
            # a cell read back from a mended GDS (the core's blocks) already has them
            added = False
            for layer in layers:
                shapes = cell.shapes(layout.layer(*layer))
                missing = region - db.Region(shapes)
                if not missing.is_empty():
                    shapes.insert(missing)
                    added = True
            if added:
                mended.append(cell.name)
    layout.write(path)
    return mended


def main(argv=None):
    paths = sys.argv[1:] if argv is None else argv
    if len(paths) != 1:
        print("usage: resistor_layers.py GDS", file=sys.stderr)
        return 2
    try:
        mended = mend(paths[0])
    except (RuntimeError, ValueError) as error:
        print(f"resistor_layers: {error}", file=sys.stderr)
        return 1
    print(f"resistor_layers: {len(mended)} cells mended in {paths[0]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
