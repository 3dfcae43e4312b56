# ------------------------------------------------------------------------------
# test_device_count.py   device counts through a SPICE hierarchy
# ------------------------------------------------------------------------------

from pathlib import Path

import pytest

import device_count

CASES = Path(__file__).parent / "cases"


def figures(capsys):
    text = capsys.readouterr().out
    return {name: int(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_known_hierarchy(capsys):
    assert device_count.main(["top", str(CASES / "netlist_small.spice")]) == 0
    result = figures(capsys)
    # two buffers of two inverters and one inverter: 5 inverters, 10 MOS
    assert result["mos_devices"] == 10
    # plus two capacitors and two resistors
    assert result["all_devices"] == 14


def test_lower_level(capsys):
    assert device_count.main(["buffer", str(CASES / "netlist_small.spice")]) == 0
    assert figures(capsys)["mos_devices"] == 4


def test_continuation_joined():
    subcircuits = device_count.read_subcircuits([CASES / "netlist_small.spice"])
    assert device_count.instance_model(subcircuits["top"][2]) == "inv"


def test_unknown_top_fails(capsys):
    assert device_count.main(["nothing", str(CASES / "netlist_small.spice")]) == 1
    assert "no subcircuit nothing" in capsys.readouterr().err


@pytest.mark.parametrize("name", ["netlist_garbled.spice", "missing.spice"])
def test_bad_netlist_fails(name, capsys):
    assert device_count.main(["broken", str(CASES / name)]) == 1
    assert "device_count:" in capsys.readouterr().err
