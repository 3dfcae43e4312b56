#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# supply_power.py   average power and logic input activity of a run
# ------------------------------------------------------------------------------

import argparse
import sys

from waveform import WaveformError, column, falling_edges, read_table, rising_edges


def average_power(times, power, start, period):
    """Mean of power over the whole clocks from start to the table's end,
    by the trapezoid rule."""
    clocks = int((times[-1] - start) / period + 1e-9)
    if clocks < 1:
        raise WaveformError("no whole clock between the start and the end of the run")
    stop = start + clocks * period
    energy = 0.0
    for index in range(1, len(times)):
        low, high = max(times[index - 1], start), min(times[index], stop)
        if high <= low:
            continue
        span = times[index] - times[index - 1]
        first = power[index - 1] + (power[index] - power[index - 1]) * (low - times[index - 1]) / span
        last = power[index - 1] + (power[index] - power[index - 1]) * (high - times[index - 1]) / span
        energy += 0.5 * (first + last) * (high - low)
    return energy / (stop - start)


def activity(times, values, threshold, start, stop):
    """Transitions per second and the share of time high between start and
    stop, as OpenSTA's set_power_activity takes them."""
    if not times[0] <= start < stop <= times[-1]:
        raise WaveformError("activity window lies outside the waveform")
    edges = [edge for edge in rising_edges(times, values, threshold) + falling_edges(times, values, threshold)
             if start <= edge <= stop]
    high = 0.0
    for index in range(1, len(times)):
        low_time, high_time = max(times[index - 1], start), min(times[index], stop)
        if high_time > low_time and 0.5 * (values[index - 1] + values[index]) > threshold:
            high += high_time - low_time
    return len(edges) / (stop - start), high / (stop - start)


def table_activity(tables, names, threshold, start):
    """Transitions per second and duty of each named column, pooled over
    several runs from start to each run's end."""
    result = {}
    for name in names:
        edges = duration = high = 0.0
        for table in tables:
            stop = table["time"][-1]
            density, duty = activity(table["time"], column(table, name), threshold, start, stop)
            edges += density * (stop - start)
            high += duty * (stop - start)
            duration += stop - start
        result[name] = (edges / duration, high / duration)
    return result


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--start", type=float, required=True, help="first clock averaged, s")
    parser.add_argument("--period", type=float, default=12.5e-9)
    options = parser.parse_args(arguments)

    try:
        table = read_table(options.waveform)
        power = average_power(table["time"], column(table, "supply_power"), options.start, options.period)
    except WaveformError as error:
        print(f"supply_power: {error}", file=sys.stderr)
        return 1
    print(f"analog_power_mw = {1e3 * power:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
