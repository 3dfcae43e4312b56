# ------------------------------------------------------------------------------
# test_supply_power.py   supply power and logic input activity
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import supply_power
from waveform import WaveformError, read_table

CASES = Path(__file__).parent / "cases"
PERIOD = 12.5e-9


def figures(capsys):
    text = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


# known run: 1 mW over whole clocks, power-up and the part clock left out
def test_average_over_whole_clocks(capsys):
    assert supply_power.main([str(CASES / "segment_power.dat"), "--start", "20e-9"]) == 0
    assert figures(capsys)["analog_power_mw"] == pytest.approx(1.0, abs=2e-3)


def test_power_up_included_when_asked():
    table = read_table(CASES / "segment_power.dat")
    average = supply_power.average_power(table["time"], table["supply_power"], 0.0, PERIOD)
    assert average > 5e-3


def test_window_inside_a_step():
    times, power = [0.0, 1.0, 2.0], [0.0, 2.0, 2.0]
    assert supply_power.average_power(times, power, 0.5, 1.0) == pytest.approx(1.75)


# activity: d1up high in every fourth clock
def test_activity_and_duty():
    table = read_table(CASES / "segment_power.dat")
    stop = 20e-9 + 8 * PERIOD
    density, duty = supply_power.activity(table["time"], table["d1up"], 0.6, 20e-9 - 1e-12, stop)
    assert density * PERIOD == pytest.approx(0.5, abs=0.01)
    assert duty == pytest.approx(0.25, abs=0.01)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_pooled_activity_either_order(order):
    quiet = {"time": [0.0, 1.0, 2.0], "pin": [0.0, 0.0, 0.0]}
    busy = {"time": [0.0, 0.5, 0.501, 2.0], "pin": [0.0, 0.0, 1.0, 1.0]}
    tables = [(quiet, busy)[index] for index in order]
    density, duty = supply_power.table_activity(tables, ["pin"], 0.5, 0.0)["pin"]
    assert density == pytest.approx(0.25)
    assert duty == pytest.approx(1.5 / 4, abs=0.01)


# bad input
@pytest.mark.parametrize("case", ["garbled.dat", "no_header.dat", "missing.dat", "ramp_ordered.dat"])
def test_bad_input_fails(case, capsys):
    assert supply_power.main([str(CASES / case), "--start", "0"]) == 1
    assert "supply_power:" in capsys.readouterr().err


def test_no_whole_clock_fails(capsys):
    assert supply_power.main([str(CASES / "segment_power.dat"), "--start", "1e-6"]) == 1
    assert "no whole clock" in capsys.readouterr().err


def test_activity_window_outside_fails():
    with pytest.raises(WaveformError):
        supply_power.activity([0.0, 1.0], [0.0, 1.0], 0.5, 0.0, 2.0)
