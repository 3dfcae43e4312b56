# ------------------------------------------------------------------------------
# test_forced_dones.py   DONEs forced by the early phase edge
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import forced_dones

CASES = Path(__file__).parent / "cases"


def figures(capsys):
    text = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# known run: one late DONE in stage 1, one missing in stage 3
def test_mixed_run(capsys):
    assert forced_dones.main([str(CASES / "dones_mixed.dat"), "--start", "0", "--stop", "1e-6"]) == 0
    result = figures(capsys)
    assert result["forced_dones1"] == 1
    assert result["forced_dones2"] == 0
    assert result["forced_dones3"] == 1
    assert result["missing_dones3"] == 1
    assert result["forced_dones"] == 2
    assert result["done_margin1_ns"] == pytest.approx(-0.05, abs=2e-3)
    assert result["done_margin2_ns"] == pytest.approx(0.8, abs=2e-3)
    assert result["done_margin3_ns"] == pytest.approx(0.2, abs=2e-3)
    assert result["amplify_phases2"] == 3


# the window drops the first phase of each clock half
def test_window(capsys):
    assert forced_dones.main([str(CASES / "dones_mixed.dat"), "--start", "10e-9", "--stop", "1e-6"]) == 0
    result = figures(capsys)
    assert result["amplify_phases1"] == 2
    assert result["amplify_phases2"] == 3
    assert result["done_margin1_ns"] == pytest.approx(-0.05, abs=2e-3)


# the least margin, smaller value first or last
@pytest.mark.parametrize("margins", [[0.5e-9, 0.3e-9], [0.3e-9, 0.5e-9]])
def test_least_margin_either_order(margins):
    assert forced_dones.least_margin(margins + [None]) == pytest.approx(0.3e-9)


def test_forced_counts_late_and_missing():
    assert forced_dones.forced([0.2e-9, -0.1e-9, None, 0.0]) == 3


# bad input
@pytest.mark.parametrize("case", ["garbled.dat", "no_header.dat", "missing.dat", "ramp_ordered.dat"])
def test_bad_input_fails(case, capsys):
    assert forced_dones.main([str(CASES / case), "--start", "0", "--stop", "1e-6"]) == 1
    assert "forced_dones:" in capsys.readouterr().err


def test_no_phase_in_window_fails(capsys):
    assert forced_dones.main([str(CASES / "dones_mixed.dat"), "--start", "1e-3", "--stop", "2e-3"]) == 1
    assert "no amplify phase" in capsys.readouterr().err
