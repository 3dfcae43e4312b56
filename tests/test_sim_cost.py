# ------------------------------------------------------------------------------
# test_sim_cost.py   iterations and CPU seconds per clock from a run log
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import sim_cost

CASES = Path(__file__).parent / "cases"


def test_known_log(capsys):
    assert sim_cost.main([str(CASES / "cost_log.txt"), "--clocks", "8"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["iterations_per_clock = 1500.0", "cpu_s_per_clock = 6.062"]


@pytest.mark.parametrize("name", ["cost_log_partial.txt", "cost_log_garbled.txt", "missing.txt"])
def test_bad_log_fails(name, capsys):
    assert sim_cost.main([str(CASES / name), "--clocks", "8"]) == 1
    assert "sim_cost:" in capsys.readouterr().err


def test_zero_clocks_fails(capsys):
    assert sim_cost.main([str(CASES / "cost_log.txt"), "--clocks", "0"]) == 1
