#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py   writes the waveform cases of the script tests
# ------------------------------------------------------------------------------
# Each case is a small wrdata table with a known answer. Run this script to
# rewrite the .dat files beside it.

from pathlib import Path

HERE = Path(__file__).parent
PERIOD = 12.5e-9
HIGH = 1.2
DOUT = [f"dout{k}" for k in range(5, -1, -1)]
TRIMS = [f"trim{k}" for k in range(20, -1, -1)]


def bits(value, width):
    return [HIGH * ((value >> shift) & 1) for shift in range(width - 1, -1, -1)]


def write(name, columns, rows):
    lines = [" ".join(columns)]
    lines += [" ".join(f"{value:.6e}" for value in row) for row in rows]
    (HERE / name).write_text("\n".join(lines) + "\n")


def clock_rows(count, extra):
    """Two points per half period, square clock with 50 ps edges; extra(k) gives
    the other columns during clock k, which change 1 ns after its rising edge."""
    rows = []
    for k in range(count):
        start = (k + 0.5) * PERIOD
        old, new = extra(k - 1 if k else 0), extra(k)
        rows.append([start - 0.5 * PERIOD, 0.0] + old)
        rows.append([start - 50e-12, 0.0] + old)
        rows.append([start, HIGH] + old)
        rows.append([start + 1e-9, HIGH] + old)
        rows.append([start + 1.05e-9, HIGH] + new)
        rows.append([start + 0.5 * PERIOD - 50e-12, HIGH] + new)
        rows.append([start + 0.5 * PERIOD, 0.0] + new)
    return rows


def ramp_case(name, codes, ideal=None):
    # the code of clock k belongs to the input at clock k - 1
    ideal = ideal or codes

    def extra(k):
        k = max(k, 0)
        differential = (ideal[min(k + 1, len(ideal) - 1)] - 32 + 0.5) * 0.0125
        return [0.2 + differential / 2, 0.2 - differential / 2] + bits(codes[k], 6)

    write(name, ["time", "clk_pad", "vinp", "vinn"] + DOUT, clock_rows(len(codes), extra))


def calibration_case(name, trims):
    def extra(k):
        stage1, stage2, stage3 = trims[max(k, 0)]
        word = (stage3 << 14) | (stage2 << 7) | stage1
        return [HIGH if k >= 1 else 0.0] + bits(word, 21)

    write(name, ["time", "clk_pad", "rst_n"] + TRIMS, clock_rows(len(trims), extra))


if __name__ == "__main__":
    # rising ramp, every code once, one code of error nowhere
    ramp_case("ramp_ordered.dat", [10, 11, 12, 12, 13, 14, 15])
    # two steps back, the larger second
    ramp_case("ramp_back.dat", [10, 12, 11, 13, 14, 9, 15])
    # codes 2 off the input at the fourth sample
    ramp_case("ramp_error.dat", [10, 11, 12, 15, 14, 15, 16], [10, 11, 12, 13, 14, 15, 16])
    # errors of +2 then -3, and -3 then +2
    ramp_case("ramp_errors_rising.dat", [10, 11, 12, 15, 14, 15, 13], [10, 11, 12, 13, 14, 15, 16])
    ramp_case("ramp_errors_falling.dat", [10, 11, 9, 13, 14, 17, 16], [10, 11, 12, 13, 14, 15, 16])

    # RST_N rises in clock 1; stage 1 is last off its final code in clock 7
    calibration_case("calibration_settles.dat", [
        (64, 64, 64), (64, 64, 64), (64, 64, 20), (64, 64, 21), (64, 90, 21),
        (64, 91, 21), (64, 90, 21), (30, 90, 21), (40, 90, 21), (41, 90, 21), (40, 90, 20),
    ])
    # stage 3 is last off its final code in clock 8
    calibration_case("calibration_late_stage3.dat", [
        (64, 64, 64), (64, 64, 64), (64, 64, 20), (64, 64, 21), (64, 90, 21),
        (64, 91, 21), (64, 90, 21), (64, 90, 40), (64, 90, 33), (64, 90, 40), (64, 90, 41),
    ])

    (HERE / "garbled.dat").write_text("time clk_pad dout5\n0 0 0\n1e-9 1.2 nan?\n")
    (HERE / "no_header.dat").write_text("0 0 0\n1e-9 1.2 0\n")
