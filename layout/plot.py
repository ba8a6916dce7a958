"""Draws a PNG of one layout, or a sheet of several side by side, from GDS with
the kit's layer colours."""

import argparse
import os
import sys
import tempfile

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
SPACING_UM = 15.0


def read(gds):
    if not os.path.exists(gds):
        raise FileNotFoundError(gds)
    layout = db.Layout()
    layout.read(gds)
    if len(layout.top_cells()) != 1:
        raise RuntimeError(f"{gds} has {len(layout.top_cells())} top cells")
    return layout


def own_labels_only(layout, blocks):
    """Drops the texts of every cell but the blocks' own, so that the kit
    cells' device texts do not cover the blocks' labels."""
    kept = {block.cell_index() for block in blocks}
    for cell in layout.each_cell():
        if cell.cell_index() in kept:
            continue
        for layer in layout.layer_indexes():
            shapes = cell.shapes(layer)
            for text in list(shapes.each(db.Shapes.STexts)):
                shapes.erase(text)


def sheet(paths):
    """One layout with each block placed in a row, bottoms aligned."""
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("sheet")
    blocks = []
    x = 0.0
    for path in paths:
        source = read(path)
        block = combined.create_cell(source.top_cell().name)
        block.copy_tree(source.top_cell())
        blocks.append(block)
        box = block.dbbox()
        top.insert(db.DCellInstArray(block.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACING_UM
    own_labels_only(combined, blocks)
    return combined


def plot(paths, png, width, height):
    if not os.path.exists(LAYER_PROPERTIES):
        raise FileNotFoundError(LAYER_PROPERTIES)
    if len(paths) == 1:
        layout = read(paths[0])
        own_labels_only(layout, [layout.top_cell()])
    else:
        layout = sheet(paths)
    with tempfile.TemporaryDirectory() as folder:
        drawn = os.path.join(folder, "drawn.gds")
        layout.write(drawn)
        view = lay.LayoutView()
        view.load_layout(drawn, True)
        view.load_layer_props(LAYER_PROPERTIES)
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds", nargs="+")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=620)
    arguments = parser.parse_args(argv)
    try:
        plot(arguments.gds, arguments.png, arguments.width, arguments.height)
    except (OSError, RuntimeError) as error:
        print(f"plot: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
