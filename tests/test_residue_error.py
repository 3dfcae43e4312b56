# ------------------------------------------------------------------------------
# test_residue_error.py   stage-1 held residue against its ideal value
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import residue_error

CASES = Path(__file__).parent / "cases"


def run(case, *extra):
    return residue_error.main([str(CASES / case), "--start", "0", "--stop", "1e-6", "--inputs", "4", *extra])


def figures(capsys):
    text = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# known run: errors of 1.5, -2.5, 0.5 and 1.0 mV over D = -1, 0, 0, +1
def test_known_run(capsys):
    assert run("residue_known.dat") == 0
    result = figures(capsys)
    assert [result[f"error{k:02d}_mv"] for k in range(1, 5)] == pytest.approx([1.5, -2.5, 0.5, 1.0], abs=1e-3)
    assert [result[f"d{k:02d}"] for k in range(1, 5)] == [-1, 0, 0, 1]
    assert [result[f"vid{k:02d}_mv"] for k in range(1, 5)] == pytest.approx([-350, -50, 50, 300], abs=0.01)
    assert result["vref_mv"] == pytest.approx(395, abs=0.01)
    assert result["late_dones"] == 0
    assert result["error_mv"] == pytest.approx(2.5, abs=1e-3)
    assert result["error_spread_mv"] == pytest.approx(4.0, abs=1e-3)


# each read 20 ps after DONE1 crosses mid-supply, 4.025 ns into its amplify phase
def test_read_after_done(capsys):
    assert run("residue_known.dat") == 0
    result = figures(capsys)
    assert [result[f"read{k:02d}_ns"] for k in range(1, 5)] == pytest.approx(
        [12.5 * k + 0.7 + 3.345 for k in range(1, 5)], abs=1e-3)


# DONE1 written inverted gives reads off its edges and a wrong answer
def test_swapped_done_is_wrong(capsys):
    assert run("residue_done_swapped.dat") == 0
    result = figures(capsys)
    assert result["late_dones"] == 1
    assert result["error01_mv"] == pytest.approx(31.5, abs=1e-3)
    assert result["error_mv"] > 100


# the window drops the first conversion
def test_window(capsys):
    assert residue_error.main([str(CASES / "residue_known.dat"), "--start", "20e-9", "--stop", "1e-6",
                               "--inputs", "3"]) == 0
    result = figures(capsys)
    assert "error04_mv" not in result
    assert result["error01_mv"] == pytest.approx(-2.5, abs=1e-3)
    assert result["error_spread_mv"] == pytest.approx(3.5, abs=1e-3)


# worst and spread, larger magnitude first or last
@pytest.mark.parametrize("errors", [[-3.0, 1.0, 2.0], [2.0, 1.0, -3.0]])
def test_worst_either_order(errors):
    assert residue_error.worst(errors) == pytest.approx(3.0)
    assert residue_error.spread(errors) == pytest.approx(5.0)


@pytest.mark.parametrize("errors", [[0.5, 2.5], [2.5, 0.5]])
def test_worst_positive_either_order(errors):
    assert residue_error.worst(errors) == pytest.approx(2.5)
    assert residue_error.spread(errors) == pytest.approx(2.0)


def test_decision_levels():
    assert residue_error.decision(1.2, 0.0, 0.6) == 1
    assert residue_error.decision(0.0, 1.2, 0.6) == -1
    assert residue_error.decision(0.1, 0.1, 0.6) == 0


# bad input
@pytest.mark.parametrize("case", ["garbled.dat", "no_header.dat", "missing.dat", "ramp_ordered.dat"])
def test_bad_input_fails(case, capsys):
    assert run(case) == 1
    assert "residue_error:" in capsys.readouterr().err


def test_both_decisions_fail(capsys):
    assert run("residue_both_high.dat") == 1
    assert "UP and DOWN are both high" in capsys.readouterr().err


# a conversion without DONE1 is counted, and read before PHI2 falls with its kick
def test_missing_done_counted(capsys):
    assert run("residue_no_done.dat") == 0
    result = figures(capsys)
    assert result["late_dones"] == 1
    assert result["read02_ns"] == pytest.approx(25 + 6.825 - 0.1, abs=1e-3)
    assert result["error02_mv"] == pytest.approx(27.5, abs=1e-3)
    assert result["error01_mv"] == pytest.approx(1.5, abs=1e-3)
    assert result["error_mv"] == pytest.approx(27.5, abs=1e-3)


# straight line of offset, gain and bow
def test_line_fit():
    residues = [-0.4, -0.2, 0.0, 0.2, 0.4]
    errors = [1e-3 + 0.005 * x for x in residues]
    offset, gain_error, curvature = residue_error.line_fit(residues, errors)
    assert offset == pytest.approx(1e-3)
    assert gain_error == pytest.approx(0.5)
    assert curvature == pytest.approx(0, abs=1e-12)

    bowed = [value + 1e-3 * (x == 0.0) for x, value in zip(residues, errors)]
    assert residue_error.line_fit(residues, bowed)[2] == pytest.approx(0.8e-3)


def test_line_fit_one_residue_fails():
    with pytest.raises(residue_error.WaveformError):
        residue_error.line_fit([0.1, 0.1], [1e-3, 2e-3])


def test_wrong_count_fails(capsys):
    assert residue_error.main([str(CASES / "residue_known.dat"), "--start", "0", "--stop", "1e-6",
                               "--inputs", "16"]) == 1
    assert "4 amplify phases" in capsys.readouterr().err
