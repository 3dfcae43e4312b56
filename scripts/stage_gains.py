#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# stage_gains.py   residue gain and offset of each stage from a whole-core ramp
# ------------------------------------------------------------------------------
# Each stage's held output, read 20 ps after its DONE, is taken against its
# input: the input voltage at stage 1's sampling edge, and the previous
# stage's held output for stages 2 and 3, which the next stage's top plates
# lock within two gate delays of that DONE. A line through
# (input, output + D*VREF) gives the gain and the offset; what is left about
# that line is the loop's error over the residue. The spread is the held
# error against the ideal 2*VIN - D*VREF, as its largest distance from its
# own mean: what is left after a trim that removes the mean alone.

import argparse
import sys

from forced_dones import EARLY
from waveform import WaveformError, column, falling_edges, read_table, rising_edges, value_at

VREF = 0.4              # differential reference of the stage DAC, V
READ_AFTER = 20e-12     # held output read this long after DONE
FULL_SCALE = 0.4        # stage-1 inputs beyond this are left out


def differential(table, name):
    return [p - n for p, n in zip(column(table, f"{name}p"), column(table, f"{name}n"))]


def held_outputs(table, stage, start):
    """(phase start, phase end, held output, D, forced, margin) per amplify phase."""
    times = table["time"]
    early = column(table, EARLY[stage])
    threshold = 0.5 * max(early)
    out = differential(table, f"xcore.out{stage}")
    up, down = column(table, f"d{stage}up"), column(table, f"d{stage}dn")
    rises = rising_edges(times, column(table, f"done{stage}"), threshold)
    opens = rising_edges(times, early, threshold)
    rows = []
    for close in falling_edges(times, early, threshold):
        begun = [edge for edge in opens if edge < close]
        if close < start or not begun:
            continue
        inside = [edge for edge in rises if begun[-1] < edge <= close + 1e-9]
        done = inside[-1] if inside else close
        middle = 0.5 * (begun[-1] + close)
        code = (value_at(times, up, middle) > threshold) - (value_at(times, down, middle) > threshold)
        rows.append(dict(begin=begun[-1], end=close, out=value_at(times, out, done + READ_AFTER), code=code,
                         forced=not inside or done >= close, margin=close - done))
    if not rows:
        raise WaveformError(f"no amplify phase of stage {stage} after the start")
    return rows


def fit(points):
    count = len(points)
    if count < 3:
        raise WaveformError("fewer than three points to fit")
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    variance = sum((x - mean_x) ** 2 for x, _ in points)
    if variance == 0:
        raise WaveformError("every input is the same")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / variance
    offset = mean_y - gain * mean_x
    left = max(abs(y - offset - gain * x) for x, y in points)
    return gain, offset, left


def spread(points):
    """Largest distance of the held error y - 2x from its mean."""
    if not points:
        raise WaveformError("no point to judge")
    errors = [y - 2 * x for x, y in points]
    mean = sum(errors) / len(errors)
    return max(abs(error - mean) for error in errors)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--start", type=float, default=170e-9, help="first phase end judged, s")
    options = parser.parse_args(arguments)
    try:
        table = read_table(options.waveform)
        times = table["time"]
        vin = differential(table, "vin")
        held = {stage: held_outputs(table, stage, options.start) for stage in (1, 2, 3)}
        total = 0
        for stage in (1, 2, 3):
            points, rows = [], []
            for row in held[stage]:
                if stage == 1:
                    source = value_at(times, vin, row["begin"] - 0.1e-9)
                else:
                    earlier = [p for p in held[stage - 1] if p["end"] < row["begin"]]
                    if not earlier:
                        continue
                    source = earlier[-1]["out"]
                if abs(source) > FULL_SCALE:
                    continue
                points.append((source, row["out"] + row["code"] * VREF))
                rows.append(row)
            gain, offset, left = fit(points)
            print(f"stage{stage}_gain_error_pct = {(gain / 2 - 1) * 100:.2f}")
            print(f"stage{stage}_offset_mv = {offset * 1e3:.1f}")
            forced = sum(row["forced"] for row in rows)
            total += forced
            print(f"stage{stage}_line_mv = {left * 1e3:.1f}")
            print(f"stage{stage}_spread_mv = {spread(points) * 1e3:.2f}")
            print(f"stage{stage}_forced_dones = {forced}")
            print(f"stage{stage}_least_margin_ns = {min(row['margin'] for row in rows) * 1e9:.2f}")
        print(f"forced_dones = {total}")
    except WaveformError as error:
        print(f"stage_gains: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
