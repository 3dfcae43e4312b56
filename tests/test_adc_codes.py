# ------------------------------------------------------------------------------
# test_adc_codes.py   code counting of whole-ADC ramp runs
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import adc_codes
from waveform import WaveformError, read_table, rising_edges, value_at

CASES = Path(__file__).parent / "cases"


def run(case, *extra):
    return adc_codes.main([str(CASES / case), "--start", "0", "--stop", "1", *extra])


def figures(capsys):
    text = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# clock edges and interpolation
def test_rising_edges_interpolated():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    values = [0.0, 1.2, 1.2, 0.0, 1.2]
    assert rising_edges(times, values, 0.6) == pytest.approx([0.5, 3.5])


def test_falling_edges_ignored():
    assert rising_edges([0.0, 1.0, 2.0], [1.2, 0.0, 0.0], 0.6) == []


def test_value_at_interpolates():
    assert value_at([0.0, 2.0], [0.0, 1.0], 0.5) == pytest.approx(0.25)


# ideal transfer
def test_ideal_code_scale_and_sign():
    assert adc_codes.ideal_code(0.1) == 40
    assert adc_codes.ideal_code(-0.1) == 24
    assert adc_codes.ideal_code(0.0) == 32
    assert adc_codes.ideal_code(-0.5) == 0
    assert adc_codes.ideal_code(0.5) == 63


# ordered ramp
def test_ordered_ramp(capsys):
    assert run("ramp_ordered.dat", "--latency", "1") == 0
    result = figures(capsys)
    assert result["conversions"] == 7
    assert result["codes_seen"] == 6
    assert result["order_errors"] == 0
    assert result["code_error_lsb"] == 0


def test_steps_back_counted(capsys):
    assert run("ramp_back.dat") == 0
    result = figures(capsys)
    assert result["order_errors"] == 2
    assert result["codes_seen"] == 7


def test_latency_matters(capsys):
    assert run("ramp_ordered.dat", "--latency", "0") == 0
    assert figures(capsys)["code_error_lsb"] == 1


# worst error in both orders
@pytest.mark.parametrize("case", ["ramp_errors_rising.dat", "ramp_errors_falling.dat"])
def test_worst_error_either_order(case, capsys):
    assert run(case, "--latency", "1") == 0
    assert figures(capsys)["code_error_lsb"] == 3


def test_single_error(capsys):
    assert run("ramp_error.dat", "--latency", "1") == 0
    assert figures(capsys)["code_error_lsb"] == 2


# window
def test_window_limits_conversions(capsys):
    assert adc_codes.main([str(CASES / "ramp_ordered.dat"), "--start", "15e-9", "--stop", "50e-9"]) == 0
    assert figures(capsys)["conversions"] == 3


def test_empty_window_fails(capsys):
    assert adc_codes.main([str(CASES / "ramp_ordered.dat"), "--start", "1", "--stop", "2"]) == 1
    assert "no clock edge" in capsys.readouterr().err


# bad input
@pytest.mark.parametrize("case", ["garbled.dat", "no_header.dat", "missing.dat"])
def test_bad_input_fails(case, capsys):
    assert run(case) == 1
    assert "adc_codes:" in capsys.readouterr().err


def test_missing_vector_named():
    table = read_table(CASES / "calibration_settles.dat")
    with pytest.raises(WaveformError, match="dout5"):
        adc_codes.sample_codes(table, 0, 1, 3e-9)


# conversions of a segmented ramp
def held_ramp():
    """Input held at 0, ramped by 1 a clock to 3, then held; one clock is 1."""
    times = [float(t) for t in range(12)]
    levels = [0, 0, 0, 0, 1, 2, 3, 3, 3, 3, 3, 3]
    table = {"time": times, "vinp": [0.5 * v for v in levels], "vinn": [-0.5 * v for v in levels]}
    samples = [(float(edge), code) for edge, code in zip(range(1, 11), [9, 9, 9, 10, 11, 12, 12, 11, 12, 12])]
    return table, samples


def test_ramp_conversions_keep_each_level_once():
    table, samples = held_ramp()
    kept = adc_codes.ramp_conversions(table, samples, 1, 0.0, 1.0)
    assert kept == [(0.0, 9), (1.0, 11), (2.0, 12), (3.0, 12)]


def test_ramp_conversions_drop_the_first_level_of_a_later_segment():
    table, samples = held_ramp()
    kept = adc_codes.ramp_conversions(table, samples, 1, 0.0, 1.0, keep_first=False)
    assert [level for level, _ in kept] == [1.0, 2.0, 3.0]


def test_ramp_conversions_reaching_before_the_waveform_fail():
    table, samples = held_ramp()
    with pytest.raises(WaveformError, match="latency"):
        adc_codes.ramp_conversions(table, samples, 5, 0.0, 1.0)
