# ------------------------------------------------------------------------------
# test_layout_rules.py   known answers for the layout rule check
# ------------------------------------------------------------------------------

import pytest

from conftest import ROOT
from gds_drawing import draw, run_script

SCRIPT = ROOT / "scripts" / "layout_rules.py"

ACTIV       = (1, 0)
PSD         = (14, 0)
NWELL       = (31, 0)
METAL1      = (8, 0)
METAL3      = (30, 0)
TOPMETAL2   = (134, 0)


def check(path):
    return run_script(SCRIPT, path)


def count(result, rule):
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[:1] == [rule] and fields[-1] == "violations":
            return int(fields[1])
    pytest.fail(f"no count for {rule} in:\n{result.stdout}{result.stderr}")


# ------------------------------------------------------------------------------
# LU.b
# ------------------------------------------------------------------------------

def tie_layout(path, reach, in_nwell=False):
    boxes = [(ACTIV, (0, 0, 1, 1))]
    boxes += [(ACTIV, (reach, 0, reach + 1, 1)), (PSD, (reach - 0.2, -0.2, reach + 1.2, 1.2))]
    if in_nwell:
        boxes.append((NWELL, (-1, -1, 2, 2)))
    return draw(path, boxes)


def test_tie_at_19_um_passes(tmp_path):
    result = check(tie_layout(tmp_path / "tie.gds", 19.0))
    assert result.returncode == 0, result.stdout
    assert count(result, "LU.b") == 0


def test_tie_at_21_um_fails(tmp_path):
    result = check(tie_layout(tmp_path / "tie.gds", 21.0))
    assert result.returncode == 1
    assert count(result, "LU.b") == 1


def test_n_plus_in_nwell_is_not_held(tmp_path):
    result = check(tie_layout(tmp_path / "tie.gds", 40.0, in_nwell=True))
    assert result.returncode == 0, result.stdout


def test_n_plus_with_no_tie_fails(tmp_path):
    result = check(draw(tmp_path / "alone.gds", [(ACTIV, (0, 0, 1, 1))]))
    assert count(result, "LU.b") == 1


# ------------------------------------------------------------------------------
# Space beside wide lines
# ------------------------------------------------------------------------------

def pair(path, layer, width, run, space, neighbour):
    boxes = [(layer, (0, 0, run, width)),
             (layer, (0, width + space, run, width + space + neighbour))]
    return draw(path, boxes)


@pytest.mark.parametrize("layer, rule, width, run, space, neighbour, errors", [
    (METAL1,    "M1.e",   0.50,  5.0, 0.21, 0.16, 1),
    (METAL1,    "M1.e",   0.50,  5.0, 0.23, 0.16, 0),
    (METAL1,    "M1.e",   0.50,  0.8, 0.21, 0.16, 0),
    (METAL1,    "M1.e",   0.30,  5.0, 0.21, 0.16, 0),
    (METAL1,    "M1.e",   0.50,  5.0, 0.21, 2.00, 1),
    (METAL1,    "M1.f",  12.00, 12.0, 0.50, 0.16, 1),
    (METAL1,    "M1.f",  12.00, 12.0, 0.61, 0.16, 0),
    (METAL1,    "M1.f",  12.00,  9.0, 0.50, 0.16, 0),
    (METAL3,    "M3.e",   0.50,  5.0, 0.23, 0.20, 1),
    (METAL3,    "M3.e",   0.50,  5.0, 0.25, 0.20, 0),
    (TOPMETAL2, "TM2.bR", 6.00, 60.0, 4.90, 2.00, 1),
    (TOPMETAL2, "TM2.bR", 6.00, 60.0, 5.10, 2.00, 0),
    (TOPMETAL2, "TM2.bR", 6.00, 40.0, 4.90, 2.00, 0),
])
def test_wide_space(tmp_path, layer, rule, width, run, space, neighbour, errors):
    result = check(pair(tmp_path / "pair.gds", layer, width, run, space, neighbour))
    assert count(result, rule) == errors, result.stdout
    assert result.returncode == (1 if errors else 0)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    result = check(tmp_path / "absent.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("not a stream\n")
    result = check(path)
    assert result.returncode == 2
    assert "unreadable" in result.stderr
