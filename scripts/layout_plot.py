#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_plot.py   picture of a drawn GDS cell for the datasheet
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

try:
    import klayout.lay as lay
except ImportError:
    print("layout_plot: the klayout module is missing, run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)


def main(arguments=None):
    parser = argparse.ArgumentParser(description="Draws a GDS file's top cell to a PNG file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    parser.add_argument("--height", type=int, default=620)
    options = parser.parse_args(arguments)
    if not Path(options.gds).is_file():
        print(f"layout_plot: {options.gds}: no such GDS file", file=sys.stderr)
        return 2

    # Labels are left out: the kit's text layers draw as large glyphs at this scale.
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(options.gds, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(options.png, options.width, options.height)
    if not Path(options.png).is_file():
        print(f"layout_plot: {options.png} was not written", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
