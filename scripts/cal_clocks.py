#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# cal_clocks.py   clocks from reset until the trim codes settle
# ------------------------------------------------------------------------------

import argparse
import sys

from waveform import WaveformError, bus_at, column, read_table, rising_edges

STAGE_BITS = {stage: [f"trim{7 * (stage - 1) + k}" for k in range(6, -1, -1)] for stage in (1, 2, 3)}


def trim_history(table, delay):
    """Trim codes of each stage a fixed delay after every rising CLK edge
    that follows the rise of RST_N."""
    clock = column(table, "clk_pad")
    threshold = 0.5 * max(clock)
    released = rising_edges(table["time"], column(table, "rst_n"), threshold)
    if not released:
        raise WaveformError("RST_N never rises")
    edges = [edge for edge in rising_edges(table["time"], clock, threshold) if edge > released[0]]
    if not edges:
        raise WaveformError("no clock edge after RST_N rises")
    return [
        tuple(bus_at(table, STAGE_BITS[stage], edge + delay, threshold) for stage in (1, 2, 3))
        for edge in edges
    ]


def settle_clock(history, tolerance=1):
    """Clocks until every code stays within tolerance of its last value."""
    final = history[-1]
    settled = 0
    for index, codes in enumerate(history):
        if any(abs(code - last) > tolerance for code, last in zip(codes, final)):
            settled = index + 2
    return settled


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--delay", type=float, default=3e-9, help="codes read after the edge, s")
    options = parser.parse_args(arguments)

    try:
        table = read_table(options.waveform)
        history = trim_history(table, options.delay)
        final = history[-1]
        print(f"cal_clocks = {settle_clock(history)}")
        for stage, code in zip((1, 2, 3), final):
            print(f"trim{stage} = {code}")
    except WaveformError as error:
        print(f"cal_clocks: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
