#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calramp.py   calibration, then a half-LSB ramp in segments
# ------------------------------------------------------------------------------
# One transient of the whole core runs the trim search from reset, and the
# codes it leaves on TRIM_OUT are then loaded through TRIM_IN into several
# ramp segments that run side by side, each after eight warm-up conversions.
# A single transient of search and ramp would take over twice as long.

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from adc_codes import codes_seen, order_errors, ramp_conversions, sample_codes  # noqa: E402
from adc_runs import PERIOD, BenchError, deck_text, dones, segment, simulate  # noqa: E402
from cal_clocks import settle_clock, trim_history  # noqa: E402
from waveform import WaveformError, column, rising_edges, value_at  # noqa: E402

# DOUT is read this long after each rising CLK edge
DOUT_DELAY = 3e-9

# clocks from the sampling edge to DOUT, and the sampling instant after CLK
LATENCY = 3
APERTURE = 6.25e-9


# ------------------------------------------------------------------------------
# Parts
# ------------------------------------------------------------------------------

def search(folder, clocks, offset=0.0):
    parameters = [("stop_time", f"{clocks * PERIOD:.4e}"), ("input_offset", f"{offset:.4e}")]
    table = simulate(folder, deck_text(ROOT / "bench" / "calramp_search.sp", "calramp search", parameters), "search.dat")
    history = trim_history(table, 3e-9)
    end = table["time"][-1]
    flags = {name: value_at(table["time"], column(table, name), end) > 0.5 * max(column(table, "clk_pad"))
             for name in ("cal_done", "cal_range")}
    return table, history, flags


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--search-clocks", type=int, default=120, help="clocks of the search transient")
    parser.add_argument("--segments", type=int, default=8)
    parser.add_argument("--samples", type=int, default=17, help="ramp samples in each segment")
    parser.add_argument("--low", type=float, default=-0.425, help="differential input at the ramp's start, V")
    parser.add_argument("--high", type=float, default=0.425, help="differential input at its end, V")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        table, history, flags = search(folder / "search", options.search_clocks)
        trims = history[-1]
        print(f"cal_clocks = {settle_clock(history)}")
        print(f"cal_done = {int(flags['cal_done'])}")
        print(f"cal_range = {int(flags['cal_range'])}")
        for stage, code in enumerate(trims, start=1):
            print(f"trim{stage} = {code}")
        # conversions after the search, once CAL_DONE is up
        finished = rising_edges(table["time"], column(table, "cal_done"), 0.5 * max(column(table, "clk_pad")))
        if not finished:
            raise BenchError("CAL_DONE never rose in the search transient")
        print(f"search_forced_dones = {dones(table, finished[0])}")

        with ThreadPoolExecutor(options.segments) as pool:
            step = (options.high - options.low) / options.segments
            runs = [pool.submit(segment, folder / f"segment{index + 1}",
                                f"calramp segment {index + 1} of {options.segments}",
                                options.low + index * step, options.low + (index + 1) * step,
                                options.samples, trims)
                    for index in range(options.segments)]
            tables = [run.result() for run in runs]

        # Each segment converts its first and last levels several times, in
        # its warm-up and while the pipeline empties. A continuous ramp
        # converts each level once, coming from the level below, so only
        # those conversions are judged. segment_steps_back counts every
        # conversion of each segment, the held ones too.
        codes, held, ramp_dones = [], [], 0
        ramp_start = 150e-9 + 8 * PERIOD
        step = (options.high - options.low) / (options.segments * options.samples)
        for index, part in enumerate(tables):
            samples = sample_codes(part, ramp_start, part["time"][-1] - PERIOD, DOUT_DELAY)
            codes += [code for _, code in ramp_conversions(part, samples, LATENCY, APERTURE, step, index == 0)]
            held.append([code for _, code in samples])
            ramp_dones += dones(part, ramp_start)
        print(f"conversions = {len(codes)}")
        print(f"codes_seen = {codes_seen(codes)}")
        print(f"order_errors = {order_errors(codes)}")
        print(f"segment_steps_back = {sum(order_errors(part) for part in held)}")
        print(f"ramp_forced_dones = {ramp_dones}")
        print("codes: " + " ".join(str(code) for code in codes))
    except (WaveformError, BenchError) as error:
        print(f"calramp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
