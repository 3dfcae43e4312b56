#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# extblock.py   EXTBlock over the rppd resistors of Magic GDS
# ------------------------------------------------------------------------------
"""Add EXTBlock (111/0) around every rppd body of GDS files written by Magic.

Usage: extblock.py LAYOUT.gds ...
"""

import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("extblock: the klayout module is missing, run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

GATPOLY  = (5, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# Rppd.d asks for 0.18 um around the resistor's whole poly, heads included.
ENCLOSURE = 0.18


def local(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index))


def add_extblock(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS ({error})") from error
    target = layout.layer(*EXTBLOCK)
    count = 0
    for cell in layout.each_cell():
        # Magic writes the body on PolyRes and only the heads on GatPoly
        poly = (local(layout, cell, GATPOLY) + local(layout, cell, POLYRES)).merged()
        body = local(layout, cell, SALBLOCK) & local(layout, cell, PSD) & poly
        if body.is_empty():
            continue
        resistors = poly.interacting(body)
        block = resistors.sized(round(ENCLOSURE / layout.dbu)) - db.Region(cell.shapes(target))
        cell.shapes(target).insert(block.merged())
        count += 1
    layout.write(str(path))
    return count


def main(argv):
    if len(argv) < 2:
        print(__doc__.strip(), file=sys.stderr)
        return 2
    for name in argv[1:]:
        path = Path(name)
        if not path.is_file():
            print(f"extblock: {path}: no such file", file=sys.stderr)
            return 2
        try:
            count = add_extblock(path)
        except ValueError as error:
            print(f"extblock: {error}", file=sys.stderr)
            return 2
        print(f"extblock: {path}: {count} cells with rppd")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
