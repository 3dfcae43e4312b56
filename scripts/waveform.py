# ------------------------------------------------------------------------------
# waveform.py   ngspice wrdata tables and clock-edge sampling
# ------------------------------------------------------------------------------

from bisect import bisect_left
from pathlib import Path


class WaveformError(Exception):
    pass


def read_table(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such waveform file")

    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise WaveformError(f"{path}: no data rows")

    names = lines[0]
    try:
        rows = [[float(value) for value in line] for line in lines[1:]]
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number ({error})") from None
    if names[0] != "time" or any(len(row) != len(names) for row in rows):
        raise WaveformError(f"{path}: header and rows do not match")

    table = {name: [row[index] for row in rows] for index, name in enumerate(names)}
    times = table["time"]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: time is not monotonic")
    return table


def column(table, name):
    if name not in table:
        raise WaveformError(f"no vector {name} in the waveform")
    return table[name]


def rising_edges(times, values, threshold):
    """Times at which values cross threshold upwards, interpolated."""
    edges = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return edges


def falling_edges(times, values, threshold):
    """Times at which values cross threshold downwards, interpolated."""
    return rising_edges(times, [-value for value in values], -threshold)


def value_at(times, values, when):
    """Linear interpolation of values at time when."""
    if not times[0] <= when <= times[-1]:
        raise WaveformError(f"time {when:g} lies outside the waveform")
    index = bisect_left(times, when)
    if times[index] == when or index == 0:
        return values[index]
    share = (when - times[index - 1]) / (times[index] - times[index - 1])
    return values[index - 1] + share * (values[index] - values[index - 1])


def bus_at(table, names, when, threshold):
    """Unsigned value of a bus, most significant name first."""
    word = 0
    for name in names:
        level = value_at(table["time"], column(table, name), when)
        word = 2 * word + (1 if level > threshold else 0)
    return word
