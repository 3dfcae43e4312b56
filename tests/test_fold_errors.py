# ------------------------------------------------------------------------------
# test_fold_errors.py   overdriven conversions and their returns
# ------------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

import fold_errors

CASES = Path(__file__).parent / "cases"


def run(case, *extra):
    return fold_errors.main([str(CASES / case), "--start", "0", "--stop", "1", "--latency", "3", *extra])


def output(capsys):
    text = capsys.readouterr().out
    figures = {name: int(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}
    steps = [line for line in text.splitlines() if line.startswith("step ")]
    return figures, steps


# clean run at 1.25 times full scale
def test_clean_run(capsys):
    assert run("overrange_clean.dat", "--steps", "2") == 0
    figures, steps = output(capsys)
    assert figures == {"overdriven_conversions": 6, "return_conversions": 2, "fold_errors": 0}
    assert "+1.25 FS  codes 63 63 63" in steps[0]
    assert "-1.25 FS  codes 0 0 0" in steps[1]


@pytest.mark.parametrize("latency", ["2", "4"])
def test_latency_off_by_one(latency, capsys):
    arguments = [str(CASES / "overrange_clean.dat"), "--start", "0", "--stop", "1", "--latency", latency]
    assert fold_errors.main(arguments) == 0
    assert output(capsys)[0]["fold_errors"] > 0


def test_expected_code_follows_sign():
    assert fold_errors.overdrive(0.41) == 1
    assert fold_errors.overdrive(-0.41) == -1
    assert fold_errors.overdrive(0.39) == 0
    assert fold_errors.overdrive(-0.39) == 0


# folds and a wrong return, either step first
@pytest.mark.parametrize("case, first, second", [
    ("overrange_faults_positive_first.dat", ("+1.25 FS", 2, 0), ("-1.25 FS", 1, 1)),
    ("overrange_faults_negative_first.dat", ("-1.25 FS", 2, 0), ("+1.25 FS", 1, 1)),
])
def test_faults_either_order(case, first, second, capsys):
    assert run(case) == 0
    figures, steps = output(capsys)
    assert figures["fold_errors"] == 4
    for line, (scale, errors, return_errors) in zip(steps, (first, second)):
        assert scale in line
        assert re.findall(r"errors (\d+)", line) == [str(errors), str(return_errors)]


# reference code of a level
@pytest.mark.parametrize("codes, reference", [
    ([44, 45, 45], 45), ([45, 44, 44], 44), ([44, 45], 45), ([45, 44], 44), ([44], 44),
])
def test_reference_code(codes, reference):
    assert fold_errors.reference_code(codes) == reference


# runs that can't be judged
def test_return_without_reference_fails(capsys):
    assert run("overrange_unknown_return.dat") == 1
    assert "no conversion at that level" in capsys.readouterr().err


def test_step_count_checked(capsys):
    assert run("overrange_clean.dat", "--steps", "6") == 1
    assert "not 6 of each" in capsys.readouterr().err


def test_no_overdrive_fails(capsys):
    assert run("ramp_ordered.dat") == 1
    assert "no conversion beyond full scale" in capsys.readouterr().err


@pytest.mark.parametrize("case", ["empty.dat", "garbled.dat", "no_header.dat", "missing.dat",
                                  "calibration_settles.dat"])
def test_bad_input_fails(case, capsys):
    assert run(case) == 1
    assert "fold_errors:" in capsys.readouterr().err
