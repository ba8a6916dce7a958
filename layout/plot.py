"""Draws a PNG of a layout from its GDS, with the kit's layer colours."""

import argparse
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def plot(gds, png, width, height):
    if not os.path.exists(gds):
        raise FileNotFoundError(gds)
    if not os.path.exists(LAYER_PROPERTIES):
        raise FileNotFoundError(LAYER_PROPERTIES)
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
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
