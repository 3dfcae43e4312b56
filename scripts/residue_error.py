#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# residue_error.py   stage-1 held residue against its ideal value
# ------------------------------------------------------------------------------

import argparse
import sys

from waveform import WaveformError, column, falling_edges, read_table, rising_edges, value_at

# Stage 2's sample is taken as its top plates open on DONE1. A conversion
# whose DONE1 comes after PHI2 falls is read just before the fall instead.
READ_AFTER_DONE = 20e-12
READ_BEFORE_CLOSE = 0.1e-9


def decision(up, down, threshold):
    if up > threshold and down > threshold:
        raise WaveformError("UP and DOWN are both high")
    if up > threshold:
        return 1
    if down > threshold:
        return -1
    return 0


def conversions(table, start, stop):
    """One record for every amplify phase that ends between start and stop:
    the input at the PHI1E fall before it, and the decision, output and
    reference at stage 2's sampling instant, 20 ps after the first DONE1
    rise of the phase. A phase without DONE1 before PHI2 falls is marked
    late and read 0.1 ns before the fall."""
    times = table["time"]
    phi2 = column(table, "phi2")
    threshold = 0.5 * max(phi2)
    opens = rising_edges(times, phi2, threshold)
    samples = falling_edges(times, column(table, "phi1e"), threshold)
    dones = rising_edges(times, column(table, "done1"), threshold)
    signals = {name: column(table, name) for name in
               ("d1up", "d1dn", "out1p", "out1n", "vinp_src", "vinn_src", "vrefp", "vrefn")}

    def at(name, when):
        return value_at(times, signals[name], when)

    records = []
    for close in falling_edges(times, phi2, threshold):
        if not start <= close <= stop:
            continue
        begun = [edge for edge in opens if edge < close]
        if not begun:
            raise WaveformError(f"PHI2 falls at {close:g} s without rising")
        sampled = [edge for edge in samples if edge < begun[-1]]
        if not sampled:
            raise WaveformError(f"no PHI1E fall before the amplify phase at {begun[-1]:g} s")

        latest = close - READ_BEFORE_CLOSE
        done = [edge for edge in dones if begun[-1] < edge and edge + READ_AFTER_DONE < latest]
        read = done[0] + READ_AFTER_DONE if done else latest

        records.append({
            "time": close,
            "read": read,
            "late": not done,
            "vid": at("vinp_src", sampled[-1]) - at("vinn_src", sampled[-1]),
            "d": decision(at("d1up", read), at("d1dn", read), threshold),
            "vref": at("vrefp", read) - at("vrefn", read),
            "residue": at("out1p", read) - at("out1n", read),
        })
    return records


def ideal(record):
    return 2 * record["vid"] - record["d"] * record["vref"]


def error(record):
    return record["residue"] - ideal(record)


def line_fit(residues, errors):
    """Least-squares line of the errors over the ideal residues: the offset
    at zero residue, the gain error in percent, and the largest distance of
    an error from the line."""
    count = len(residues)
    mean_residue = sum(residues) / count
    mean_error = sum(errors) / count
    spread_residue = sum((value - mean_residue) ** 2 for value in residues)
    if spread_residue == 0:
        raise WaveformError("every ideal residue is the same, so no gain can be fitted")
    slope = sum((x - mean_residue) * (y - mean_error) for x, y in zip(residues, errors)) / spread_residue
    offset = mean_error - slope * mean_residue
    curvature = max(abs(y - offset - slope * x) for x, y in zip(residues, errors))
    return offset, 100 * slope, curvature


def worst(errors):
    return max(abs(value) for value in errors)


def spread(errors):
    return max(errors) - min(errors)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--start", type=float, required=True, help="first PHI2 fall judged, s")
    parser.add_argument("--stop", type=float, required=True, help="last PHI2 fall judged, s")
    parser.add_argument("--inputs", type=int, required=True, help="amplify phases expected")
    options = parser.parse_args(arguments)

    try:
        records = conversions(read_table(options.waveform), options.start, options.stop)
        if len(records) != options.inputs:
            raise WaveformError(f"{len(records)} amplify phases between start and stop, "
                                f"{options.inputs} expected")

        errors = [1e3 * error(record) for record in records]
        for index, (record, value) in enumerate(zip(records, errors), start=1):
            print(f"vid{index:02d}_mv = {1e3 * record['vid']:.2f}")
            print(f"d{index:02d} = {record['d']}")
            print(f"read{index:02d}_ns = {1e9 * record['read']:.3f}")
            print(f"error{index:02d}_mv = {value:.4f}")
        print(f"vref_mv = {1e3 * min(record['vref'] for record in records):.2f}")
        print(f"late_dones = {sum(record['late'] for record in records)}")
        offset, gain_error, curvature = line_fit([ideal(record) for record in records],
                                                 [1e-3 * value for value in errors])
        print(f"error_offset_mv = {1e3 * offset:.4f}")
        print(f"gain_error_pct = {gain_error:.4f}")
        print(f"error_curvature_mv = {1e3 * curvature:.4f}")
        print(f"error_spread_mv = {spread(errors):.4f}")
        print(f"error_mv = {worst(errors):.4f}")
    except WaveformError as failure:
        print(f"residue_error: {failure}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
