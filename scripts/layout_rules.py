#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_rules.py   latch-up tie and wide-metal space checks on GDS
# ------------------------------------------------------------------------------
"""Check LU.b and the wide-line space rules of IHP SG13G2 on a GDS file.

Usage: layout_rules.py LAYOUT.gds [CELL]
"""

import sys
from pathlib import Path

try:
    import klayout.db as db
except ImportError:
    print("layout_rules: the klayout module is missing, run with $PYTHON_EXE", file=sys.stderr)
    sys.exit(2)

# ------------------------------------------------------------------------------
# Layers (GDS number, datatype)
# ------------------------------------------------------------------------------

ACTIV       = (1, 0)
PSD         = (14, 0)
NSD_BLOCK   = (7, 21)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)

METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

# ------------------------------------------------------------------------------
# Rules
# ------------------------------------------------------------------------------

TIE_REACH = 20.0

# name, layer, width above, run above, least space (um)
WIDE_RULES = [
    ("M1.e",   METAL1,     0.30,  1.0, 0.22),
    ("M1.f",   METAL1,    10.00, 10.0, 0.60),
    ("M2.e",   METAL2,     0.39,  1.0, 0.24),
    ("M2.f",   METAL2,    10.00, 10.0, 0.60),
    ("M3.e",   METAL3,     0.39,  1.0, 0.24),
    ("M3.f",   METAL3,    10.00, 10.0, 0.60),
    ("M4.e",   METAL4,     0.39,  1.0, 0.24),
    ("M4.f",   METAL4,    10.00, 10.0, 0.60),
    ("M5.e",   METAL5,     0.39,  1.0, 0.24),
    ("M5.f",   METAL5,    10.00, 10.0, 0.60),
    ("TM2.bR", TOPMETAL2,  5.00, 50.0, 5.00),
]


def read_top(path, cell_name):
    if not Path(path).is_file():
        raise ValueError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS ({error})") from error
    if cell_name:
        if not layout.has_cell(cell_name):
            raise ValueError(f"{path}: no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{path}: {len(tops)} top cells, name one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    shapes = db.Region(top.begin_shapes_rec(index))
    shapes.merge()
    return shapes


def microns(layout, box):
    dbu = layout.dbu
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f}) "
            f"to ({box.right * dbu:.3f}, {box.top * dbu:.3f})")


# ------------------------------------------------------------------------------
# LU.b: N+ in the substrate within reach of a substrate tie
# ------------------------------------------------------------------------------

def latchup_violations(layout, top):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    substrate_outside = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    n_plus = activ - psd - region(layout, top, NSD_BLOCK) - substrate_outside
    ties = (activ & psd) - substrate_outside

    # An octagon falls short of a circle on the diagonals, which errs on the
    # safe side.
    reach = ties.sized(round(TIE_REACH / dbu), 1)
    far = n_plus - reach
    return [("LU.b", microns(layout, polygon.bbox()), "N+ over 20 um from a substrate tie")
            for polygon in far.each()]


# ------------------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------------------

def wide_violations(layout, top):
    dbu = layout.dbu
    found = []
    for name, layer, width, run, space in WIDE_RULES:
        metal = region(layout, top, layer)
        half = round(width / dbu / 2)
        wide = metal.sized(-half).sized(half)

        # Shielding is off because a wide line would hide a wide neighbour
        # behind its own edge. Each such pair then comes back in both
        # directions, so pairs are kept once by their box.
        pairs = metal.separation_check(wide, round(space / dbu), False,
                                       db.Region.Euclidian, None,
                                       round(run / dbu) + 1, None, False)
        places = {}
        for pair in pairs.each():
            places.setdefault(pair.bbox(), pair.distance() * dbu)
        for box, gap in sorted(places.items(), key=lambda item: (item[0].left, item[0].bottom)):
            found.append((name, microns(layout, box),
                          f"space {gap:.3f} um, needs {space:.2f} um"))
    return found


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        layout, top = read_top(argv[1], argv[2] if len(argv) == 3 else None)
    except ValueError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    violations = latchup_violations(layout, top) + wide_violations(layout, top)
    for name, place, detail in violations:
        print(f"{name:7s} {place}   {detail}")

    names = ["LU.b"] + [rule[0] for rule in WIDE_RULES]
    for name in names:
        count = sum(1 for violation in violations if violation[0] == name)
        print(f"{name:7s} {count} violations")
    print(f"{top.name}: {len(violations)} violations")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
