# ------------------------------------------------------------------------------
# test_stage_gains.py   stage residue fit, spread and forced DONEs
# ------------------------------------------------------------------------------

import pytest

import stage_gains

PERIOD = 12.5e-9
STEP = 10e-12
PHASES = {1: (0.2e-9, 6.0e-9), 2: (6.45e-9, 12.2e-9), 3: (0.2e-9, 6.0e-9)}
DONE_AFTER = 3e-9


def decision(value):
    return (value > 0.1) - (value < -0.1)


def write_run(path, levels, stage1, late=()):
    """A three-stage run: stage 1 holds stage1(vin, D), stages 2 and 3 are
    ideal. The conversions listed in late raise stage 1's DONE only after
    the early edge. The last level is held while the pipeline empties."""
    levels = list(levels) + [levels[-1]] * 2
    held = {1: [(stage1(level, decision(level)), decision(level)) for level in levels]}
    for stage in (2, 3):
        held[stage] = [(2 * source - decision(source) * stage_gains.VREF, decision(source))
                       for source, _ in held[stage - 1]]

    names = ["time", "vinp", "vinn", "phi1e", "phi2e", "done1", "done2", "done3",
             "d1up", "d1dn", "d2up", "d2dn", "d3up", "d3dn"]
    names += [f"xcore.out{stage}{side}" for stage in (1, 2, 3) for side in "pn"]
    lines = [" ".join(names)]
    for sample in range(int(round(len(levels) * PERIOD / STEP))):
        time = sample * STEP
        level = levels[min(int(time // PERIOD), len(levels) - 1)]
        offset = time % PERIOD
        row = [time, 0.2 + level / 2, 0.2 - level / 2]
        row += [1.2 if PHASES[stage][0] <= offset < PHASES[stage][1] else 0.0 for stage in (2, 1)]
        dones, codes, outs = [], [], []
        for stage in (1, 2, 3):
            begin, end = PHASES[stage]
            conversion, local = divmod(time - begin, PERIOD)
            conversion = int(conversion) - (stage == 3)
            done_at = end - begin + 0.1e-9 if stage == 1 and conversion in late else DONE_AFTER
            value, code = held[stage][conversion] if 0 <= conversion < len(levels) else (0.0, 0)
            settled = local >= done_at and 0 <= conversion < len(levels)
            dones.append(1.2 if settled else 0.0)
            codes += [1.2 if code > 0 else 0.0, 1.2 if code < 0 else 0.0]
            outs += [value / 2 if settled else 0.0, -value / 2 if settled else 0.0]
        lines.append(" ".join(f"{value:.6e}" for value in row + dones + codes + outs))
    path.write_text("\n".join(lines) + "\n")
    return path


def figures(capsys):
    text = capsys.readouterr().out
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


LEVELS = [-0.35, -0.25, -0.15, -0.05, 0.05, 0.15, 0.25, 0.35]


# ideal stage 1: no gain error, no spread, no forced DONE
def test_ideal(tmp_path, capsys):
    run = write_run(tmp_path / "ideal.dat", LEVELS, lambda vin, code: 2 * vin - code * 0.4)
    assert stage_gains.main([str(run), "--start", "0"]) == 0
    result = figures(capsys)
    assert result["stage1_gain_error_pct"] == pytest.approx(0, abs=0.01)
    assert result["stage1_spread_mv"] == pytest.approx(0, abs=0.01)
    assert result["forced_dones"] == 0


# a 1 % gain error and a 5 mV offset. The held last level counts three
# times, so the mean error is 1.4 mV and the spread 0.02 x 0.35 V + 1.4 mV.
def test_gain_error(tmp_path, capsys):
    run = write_run(tmp_path / "gain.dat", LEVELS, lambda vin, code: 2.02 * vin - code * 0.4 + 5e-3)
    assert stage_gains.main([str(run), "--start", "0"]) == 0
    result = figures(capsys)
    assert result["stage1_gain_error_pct"] == pytest.approx(1.0, abs=0.02)
    assert result["stage1_offset_mv"] == pytest.approx(5.0, abs=0.1)
    assert result["stage1_spread_mv"] == pytest.approx(8.4, abs=0.05)
    assert result["stage1_line_mv"] == pytest.approx(0, abs=0.1)


# a bend the line leaves, and the spread that a trim cannot remove
def test_bend(tmp_path, capsys):
    run = write_run(tmp_path / "bend.dat", LEVELS, lambda vin, code: 2 * vin - code * 0.4 + 0.1 * vin * vin)
    assert stage_gains.main([str(run), "--start", "0"]) == 0
    result = figures(capsys)
    errors = [0.1 * vin * vin for vin in LEVELS + [LEVELS[-1]] * 2]
    mean = sum(errors) / len(errors)
    assert result["stage1_spread_mv"] == pytest.approx(max(abs(e - mean) for e in errors) * 1e3, abs=0.05)
    assert result["stage1_line_mv"] > 1


# a stage-1 DONE after the early edge counts as forced
def test_forced(tmp_path, capsys):
    run = write_run(tmp_path / "late.dat", LEVELS, lambda vin, code: 2 * vin - code * 0.4, late=(3,))
    assert stage_gains.main([str(run), "--start", "0"]) == 0
    result = figures(capsys)
    assert result["stage1_forced_dones"] == 1
    assert result["forced_dones"] == 1
    assert result["stage1_least_margin_ns"] < 0


@pytest.mark.parametrize("errors", [[1e-3, 4e-3, -2e-3], [-2e-3, 4e-3, 1e-3]])
def test_spread_either_order(errors):
    points = [(x, 2 * x + error) for x, error in zip([-0.2, 0.0, 0.2], errors)]
    assert stage_gains.spread(points) == pytest.approx(3e-3)


def test_missing_file_fails(tmp_path, capsys):
    assert stage_gains.main([str(tmp_path / "none.dat"), "--start", "0"]) == 1
    assert "stage_gains:" in capsys.readouterr().err


def test_garbled_file_fails(tmp_path, capsys):
    run = tmp_path / "garbled.dat"
    run.write_text("time vinp\n0 x\n")
    assert stage_gains.main([str(run), "--start", "0"]) == 1
    assert "stage_gains:" in capsys.readouterr().err
