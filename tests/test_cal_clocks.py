# ------------------------------------------------------------------------------
# test_cal_clocks.py   clocks from reset until the trim codes settle
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import cal_clocks

CASES = Path(__file__).parent / "cases"


def figures(capsys):
    text = capsys.readouterr().out
    return {name: int(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# known runs, the slowest stage either first or last
def test_stage1_last(capsys):
    assert cal_clocks.main([str(CASES / "calibration_settles.dat")]) == 0
    result = figures(capsys)
    assert result["cal_clocks"] == 7
    assert (result["trim1"], result["trim2"], result["trim3"]) == (40, 90, 20)


def test_stage3_last(capsys):
    assert cal_clocks.main([str(CASES / "calibration_late_stage3.dat")]) == 0
    result = figures(capsys)
    assert result["cal_clocks"] == 8
    assert (result["trim1"], result["trim2"], result["trim3"]) == (64, 90, 41)


# settling rule
def test_one_step_is_settled():
    history = [(10, 10, 10), (11, 9, 10), (10, 10, 11), (10, 10, 10)]
    assert cal_clocks.settle_clock(history) == 0


def test_two_steps_are_not():
    history = [(12, 10, 10), (10, 10, 10), (10, 10, 10)]
    assert cal_clocks.settle_clock(history) == 2


# bad input
@pytest.mark.parametrize("case", ["garbled.dat", "no_header.dat", "missing.dat", "ramp_ordered.dat"])
def test_bad_input_fails(case, capsys):
    assert cal_clocks.main([str(CASES / case)]) == 1
    assert "cal_clocks:" in capsys.readouterr().err
