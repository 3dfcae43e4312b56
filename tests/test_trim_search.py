# ------------------------------------------------------------------------------
# test_trim_search.py   trim code of a stage search
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import trim_search

CASES = Path(__file__).parent / "cases"


def figures(capsys):
    text = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# known search: signs + - + - + - + end on 42
def test_known_search(capsys):
    assert trim_search.main([str(CASES / "search_42.log"), "--stage", "1"]) == 0
    result = figures(capsys)
    assert result["trim1"] == 42
    assert result["last_residue1_mv"] == pytest.approx(0.05)


def test_reversed_signs_give_the_complement():
    text = (CASES / "search_42.log").read_text()
    residues = [(63, -5.0), (95, 3.0), (79, -1.0), (87, 0.5), (83, -0.2), (85, 0.1), (84, -0.05)]
    trials = [f"trial {trial} residue_mv {residue} done_rise 1e-7 done_fall 2e-7" for trial, residue in residues]
    code, _ = trim_search.read_search("\n".join(trials + ["trim = 85"]))
    assert code == 85
    assert "trim = 4.200000e+01" in text


def test_zero_residue_counts_as_positive():
    lines = [f"trial {weight - 1} residue_mv 0 done_rise 1e-7 done_fall 2e-7" for weight in (64,)]
    code = 0
    for weight in (32, 16, 8, 4, 2, 1):
        lines.append(f"trial {code + weight - 1} residue_mv 0 done_rise 1e-7 done_fall 2e-7")
    assert trim_search.read_search("\n".join(lines + ["trim = 0"]))[0] == 0


# bad input
@pytest.mark.parametrize("case", ["search_short.log", "search_garbled.log", "search_wrong_code.log",
                                  "missing.log", "ramp_ordered.dat"])
def test_bad_input_fails(case, capsys):
    assert trim_search.main([str(CASES / case), "--stage", "2"]) == 1
    assert "trim_search:" in capsys.readouterr().err
