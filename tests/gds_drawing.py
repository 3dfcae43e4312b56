# ------------------------------------------------------------------------------
# gds_drawing.py   small GDS layouts for the layout script tests
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

try:
    import klayout.db as db
except ImportError:
    db = None

PYTHON = os.environ.get("PYTHON_EXE", sys.executable)


def draw(path, boxes):
    """Write boxes, given as (layer, (x1, y1, x2, y2)) in um, to a GDS top cell."""
    if db is None:
        pytest.fail("these tests draw with the klayout module: run them with $PYTHON_EXE's "
                    "packages or install klayout")
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for layer, (x1, y1, x2, y2) in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    layout.write(str(path))
    return path


def run_script(script, path):
    return subprocess.run([PYTHON, str(script), str(path)], capture_output=True, text=True)
