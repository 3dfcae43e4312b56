#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# calibrate_offset.py   stage-3 search with an input offset
# ------------------------------------------------------------------------------
# Two whole-core searches run side by side from reset, one with the input
# shorted and one with +30 mV differential on it. The search trims stage 3
# first, and ZERO must hide the upstream residue from it, so both runs must
# end stage 3's search on codes within one step.

import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from calramp import BenchError, search  # noqa: E402
from waveform import WaveformError  # noqa: E402

# stage 3's search ends about 40 clocks after reset
STEADY = 12


def stage3_code(history):
    """Stage 3's final code, which must hold over the last clocks."""
    if len(history) < STEADY:
        raise WaveformError(f"{len(history)} clocks after reset, fewer than {STEADY}")
    codes = {codes[2] for codes in history[-STEADY:]}
    if len(codes) != 1:
        raise WaveformError(f"stage 3's trim still moved in the last {STEADY} clocks: {sorted(codes)}")
    return codes.pop()


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clocks", type=int, default=60, help="clocks of each search transient")
    parser.add_argument("--offset", type=float, default=0.030, help="differential input offset, V")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    try:
        with ThreadPoolExecutor(2) as pool:
            runs = {name: pool.submit(search, folder / name, options.clocks, offset)
                    for name, offset in (("shorted", 0.0), ("offset", options.offset))}
            results = {name: run.result() for name, run in runs.items()}
        shorted = stage3_code(results["shorted"][1])
        offset = stage3_code(results["offset"][1])
        print(f"trim3_shorted = {shorted}")
        print(f"trim3_offset = {offset}")
        print(f"trim3_shift = {abs(offset - shorted)}")
    except (WaveformError, BenchError) as error:
        print(f"calibrate_offset: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
