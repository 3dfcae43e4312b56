# ------------------------------------------------------------------------------
# test_extblock.py   known answers for the rppd EXTBlock pass
# ------------------------------------------------------------------------------

import pytest

from conftest import ROOT
from gds_drawing import db, draw, run_script

SCRIPT = ROOT / "scripts" / "extblock.py"

GATPOLY  = (5, 0)
PSD      = (14, 0)
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)
POLYRES  = (128, 0)

# rppd as Magic writes it: heads on GatPoly, body on PolyRes
RPPD = [
    (GATPOLY,  (-0.5, -4.43, 0.5, -4.0)),
    (GATPOLY,  (-0.5, 4.0, 0.5, 4.43)),
    (POLYRES,  (-0.5, -4.0, 0.5, 4.0)),
    (SALBLOCK, (-0.7, -4.0, 0.7, 4.0)),
    (PSD,      (-1.24, -5.17, 1.24, 5.17)),
]


def run(path):
    return run_script(SCRIPT, path)


def extblock(path):
    layout = db.Layout()
    layout.read(str(path))
    index = layout.find_layer(*EXTBLOCK)
    if index is None:
        return db.Region()
    return db.Region(layout.top_cell().begin_shapes_rec(index)).merged()


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_rppd_gets_extblock_around_heads(tmp_path):
    path = draw(tmp_path / "rppd.gds", RPPD)
    result = run(path)
    assert result.returncode == 0, result.stderr
    block = extblock(path)
    assert block.count() == 1
    assert block.bbox().to_dtype(0.001) == db.DBox(-0.68, -4.61, 0.68, 4.61)


def test_second_pass_adds_nothing(tmp_path):
    path = draw(tmp_path / "rppd.gds", RPPD)
    run(path)
    area = extblock(path).area()
    assert run(path).returncode == 0
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(layout.find_layer(*EXTBLOCK))
    assert extblock(path).area() == area
    assert shapes.size() == 1


def test_plain_gate_gets_none(tmp_path):
    path = draw(tmp_path / "gate.gds", [(GATPOLY, (0, 0, 0.13, 2.0)), (PSD, (-1, -1, 1, 3))])
    assert run(path).returncode == 0
    assert extblock(path).is_empty()


def test_missing_file_fails(tmp_path):
    result = run(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream\n")
    result = run(path)
    assert result.returncode == 2
    assert "unreadable" in result.stderr
