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
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from adc_codes import codes_seen, order_errors, sample_codes  # noqa: E402
from cal_clocks import settle_clock, trim_history  # noqa: E402
from forced_dones import EARLY, forced, stage_dones  # noqa: E402
from waveform import WaveformError, column, read_table, rising_edges, value_at  # noqa: E402

PERIOD = 12.5e-9
DOUT_DELAY = 3e-9
LOGIC = ROOT / "build" / "rtl" / "adc_logic.vvp"


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_text(template, title, parameters=(), trims=None):
    """The template with the sign-off header and cells in front, the logic
    linked into the run folder, and its parameters set last. ngspice reads
    $ROOT in the includes from the environment."""
    body = template.read_text().split("\n", 1)[1]
    body = body.replace(f'"$ROOT/build/rtl/adc_logic.vvp"', '"./adc_logic.vvp"')
    if trims is not None:
        for stage, code in enumerate(trims, start=1):
            body = body.replace(f'"+trim{stage}=64"', f'"+trim{stage}={code}"')
    lines = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"', body]
    lines += [f".param {name}={value}" for name, value in parameters]
    return "\n".join(lines) + "\n"


def simulate(folder, text, output):
    folder.mkdir(parents=True, exist_ok=True)
    link = folder / "adc_logic.vvp"
    link.unlink(missing_ok=True)
    link.symlink_to(LOGIC)
    (folder / "run.sp").write_text(text)
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"ROOT": str(ROOT)})
    text = (folder / "run.log").read_text(errors="replace")
    bad = [line for line in text.splitlines()
           if line.lstrip().lower().startswith(("error", "fatal")) or "aborted" in line or "too small" in line]
    if done.returncode != 0 or bad or not (folder / output).is_file():
        for line in bad[:5]:
            print(f"{folder.name}: {line}")
        raise BenchError(f"the simulation in {folder} failed (exit {done.returncode})")
    return read_table(folder / output)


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


def segment(folder, index, count, samples, low, high, trims):
    step = (high - low) / count
    parameters = [("segment_low", low + index * step), ("segment_high", low + (index + 1) * step),
                  ("samples", samples)]
    title = f"calramp segment {index + 1} of {count}"
    return simulate(folder, deck_text(ROOT / "bench" / "ramp_segment.sp", title, parameters, trims), "segment.dat")


def dones(table, start):
    times, total = table["time"], 0
    for stage, name in EARLY.items():
        early = column(table, name)
        total += forced(stage_dones(times, column(table, f"done{stage}"), early, 0.5 * max(early), start, times[-1]))
    return total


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
            runs = [pool.submit(segment, folder / f"segment{index + 1}", index, options.segments,
                                options.samples, options.low, options.high, trims)
                    for index in range(options.segments)]
            tables = [run.result() for run in runs]

        codes, ramp_dones = [], 0
        ramp_start = 150e-9 + 8 * PERIOD
        for part in tables:
            # from the first ramp sample to the end, past the pipeline latency
            samples = sample_codes(part, ramp_start, part["time"][-1] - PERIOD, DOUT_DELAY)
            codes += [code for _, code in samples]
            ramp_dones += dones(part, ramp_start)
        print(f"conversions = {len(codes)}")
        print(f"codes_seen = {codes_seen(codes)}")
        print(f"order_errors = {order_errors(codes)}")
        print(f"ramp_forced_dones = {ramp_dones}")
        print("codes: " + " ".join(str(code) for code in codes))
    except (WaveformError, BenchError) as error:
        print(f"calramp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
