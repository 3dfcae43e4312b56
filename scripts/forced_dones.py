#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# forced_dones.py   stage DONEs forced by the early phase edge
# ------------------------------------------------------------------------------

import argparse
import sys

from waveform import WaveformError, column, falling_edges, read_table, rising_edges

# Stage 1 and 3 amplify in PHI2, stage 2 in PHI1.
EARLY = {1: "phi2e", 2: "phi1e", 3: "phi2e"}


def stage_dones(times, done, early, threshold, start, stop):
    """Margin of each amplify phase whose early edge falls between start and
    stop: the early edge's fall less the last rise of DONE in that phase.
    A DONE that rises only after the early edge, or never, was forced."""
    opens = rising_edges(times, early, threshold)
    rises = rising_edges(times, done, threshold)
    margins = []
    for close in falling_edges(times, early, threshold):
        if not start <= close <= stop:
            continue
        begun = [edge for edge in opens if edge < close]
        if not begun:
            continue
        # the forced rise follows the early edge within a few gate delays
        inside = [edge for edge in rises if begun[-1] < edge <= close + 1e-9]
        margins.append(close - inside[-1] if inside else None)
    if not margins:
        raise WaveformError("no amplify phase between start and stop")
    return margins


def forced(margins):
    return sum(1 for margin in margins if margin is None or margin <= 0)


def missing(margins):
    return sum(1 for margin in margins if margin is None)


def least_margin(margins):
    """Smallest margin over the phases in which DONE rose at all."""
    risen = [margin for margin in margins if margin is not None]
    if not risen:
        raise WaveformError("DONE never rose")
    return min(risen)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--start", type=float, required=True, help="first early edge judged, s")
    parser.add_argument("--stop", type=float, required=True, help="last early edge judged, s")
    options = parser.parse_args(arguments)

    try:
        table = read_table(options.waveform)
        times = table["time"]
        total = 0
        for stage, early_name in EARLY.items():
            early = column(table, early_name)
            threshold = 0.5 * max(early)
            margins = stage_dones(times, column(table, f"done{stage}"), early, threshold,
                                  options.start, options.stop)
            count = forced(margins)
            total += count
            print(f"forced_dones{stage} = {count}")
            print(f"done_margin{stage}_ns = {least_margin(margins) * 1e9:.4f}")
            print(f"missing_dones{stage} = {missing(margins)}")
            print(f"amplify_phases{stage} = {len(margins)}")
        print(f"forced_dones = {total}")
    except WaveformError as error:
        print(f"forced_dones: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
