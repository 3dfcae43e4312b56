#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# adc_codes.py   output codes of a whole-ADC ramp run
# ------------------------------------------------------------------------------

import argparse
import sys

from waveform import WaveformError, bus_at, column, read_table, rising_edges, value_at

DOUT = [f"dout{k}" for k in range(5, -1, -1)]
LSB = 0.0125
CODES = 64


def sample_codes(table, start, stop, delay):
    """DOUT a fixed delay after each rising CLK edge between start and stop."""
    clock = column(table, "clk_pad")
    threshold = 0.5 * max(clock)
    samples = []
    for edge in rising_edges(table["time"], clock, threshold):
        if start <= edge <= stop:
            samples.append((edge, bus_at(table, DOUT, edge + delay, threshold)))
    if not samples:
        raise WaveformError("no clock edge between start and stop")
    return samples


def codes_seen(codes):
    return len(set(codes))


def order_errors(codes):
    """Steps back on a rising ramp."""
    return sum(1 for earlier, later in zip(codes, codes[1:]) if later < earlier)


def ideal_code(differential):
    code = int(differential // LSB) + CODES // 2
    return min(max(code, 0), CODES - 1)


def ramp_conversions(table, samples, latency, aperture, step, keep_first=True):
    """(input, code) of each conversion whose input, taken latency clocks
    before its code, rose by at least half a step since the conversion
    before. A segment's held levels are converted several times, and only
    the first conversion of each level belongs to a continuous ramp."""
    times = table["time"]
    vinp, vinn = column(table, "vinp"), column(table, "vinn")
    period = samples[1][0] - samples[0][0] if len(samples) > 1 else None
    if period is None:
        raise WaveformError("fewer than two clock edges")
    kept, previous = [], None
    for edge, code in samples:
        when = edge - latency * period + aperture
        if when < times[0]:
            raise WaveformError("the latency reaches back before the waveform starts")
        level = value_at(times, vinp, when) - value_at(times, vinn, when)
        if previous is None and keep_first or previous is not None and level - previous >= 0.5 * step:
            kept.append((level, code))
        previous = level
    if not kept:
        raise WaveformError("no conversion of a rising input")
    return kept


def code_errors(table, samples, latency, aperture):
    """Largest |code - ideal|, the input taken latency clocks earlier at the
    sampling instant, aperture after that clock's rising edge."""
    vinp, vinn = column(table, "vinp"), column(table, "vinn")
    worst = 0
    for index in range(latency, len(samples)):
        when, code = samples[index - latency][0] + aperture, samples[index][1]
        differential = value_at(table["time"], vinp, when) - value_at(table["time"], vinn, when)
        worst = max(worst, abs(code - ideal_code(differential)))
    return worst


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--start", type=float, required=True, help="first clock edge judged, s")
    parser.add_argument("--stop", type=float, required=True, help="last clock edge judged, s")
    parser.add_argument("--delay", type=float, default=3e-9, help="DOUT sampled after the edge, s")
    parser.add_argument("--latency", type=int, help="clocks from sampling to DOUT, for code_error_lsb")
    parser.add_argument("--aperture", type=float, default=6.25e-9, help="sampling instant after the edge, s")
    options = parser.parse_args(arguments)

    try:
        table = read_table(options.waveform)
        samples = sample_codes(table, options.start, options.stop, options.delay)
        codes = [code for _, code in samples]
        print(f"conversions = {len(codes)}")
        print(f"codes_seen = {codes_seen(codes)}")
        print(f"order_errors = {order_errors(codes)}")
        if options.latency is not None:
            print(f"code_error_lsb = {code_errors(table, samples, options.latency, options.aperture)}")
    except WaveformError as error:
        print(f"adc_codes: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
