#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# fold_errors.py   overdriven conversions and their returns
# ------------------------------------------------------------------------------

import argparse
import sys
from collections import Counter

from adc_codes import CODES, LSB, sample_codes
from waveform import WaveformError, column, read_table, value_at

FULL_SCALE = 0.4


def conversions(table, samples, latency, aperture):
    """(differential input, code) of each conversion, the input taken latency
    clocks before its code at the sampling instant."""
    times = table["time"]
    vinp, vinn = column(table, "vinp"), column(table, "vinn")
    pairs = []
    for index in range(latency, len(samples)):
        when = samples[index - latency][0] + aperture
        differential = value_at(times, vinp, when) - value_at(times, vinn, when)
        pairs.append((differential, samples[index][1]))
    if not pairs:
        raise WaveformError("fewer clocks in the window than the latency")
    return pairs


def overdrive(differential):
    """+1 beyond positive full scale, -1 beyond negative, 0 in range."""
    if differential > FULL_SCALE:
        return 1
    if differential < -FULL_SCALE:
        return -1
    return 0


def reference_code(codes):
    """Most common code, the latest of those tied."""
    counts = Counter(codes)
    most = max(counts.values())
    return [code for code in codes if counts[code] == most][-1]


def same_level(first, second):
    return abs(first - second) < LSB / 2


def segments(pairs):
    """Runs of conversions at one input level, as (level, codes)."""
    runs = []
    for differential, code in pairs:
        if runs and same_level(runs[-1][0], differential):
            runs[-1][1].append(code)
        else:
            runs.append((differential, [code]))
    return runs


def reference_levels(runs):
    """In-range levels met before the first overdrive, with their codes."""
    levels = []
    for level, codes in runs:
        if overdrive(level):
            break
        known = next((entry for entry in levels if same_level(entry[0], level)), None)
        if known:
            known[1].extend(codes)
        else:
            levels.append((level, list(codes)))
    return [(level, codes, reference_code(codes)) for level, codes in levels]


def judge(pairs):
    """Per overdrive step: its level, codes, errors and the return that
    follows it (None when another overdrive follows)."""
    runs = segments(pairs)
    levels = reference_levels(runs)
    steps = []
    for index, (level, codes) in enumerate(runs):
        sign = overdrive(level)
        if not sign:
            continue
        expected = CODES - 1 if sign > 0 else 0
        step = {"level": level, "codes": codes, "errors": sum(1 for code in codes if code != expected),
                "return": None}
        if index + 1 < len(runs) and not overdrive(runs[index + 1][0]):
            back, back_codes = runs[index + 1]
            known = next((entry for entry in levels if same_level(entry[0], back)), None)
            if known is None:
                raise WaveformError(f"the return to {back:+.4f} V has no conversion at that level "
                                    "before the first overdrive")
            step["return"] = {"level": back, "codes": back_codes, "reference": known[2],
                              "error": int(back_codes[0] != known[2])}
        steps.append(step)
    if not steps:
        raise WaveformError(f"no conversion beyond full scale (+-{FULL_SCALE} V differential)")
    return levels, steps


def codes_text(codes):
    return " ".join(str(code) for code in codes)


def report(levels, steps):
    for level, codes, reference in levels:
        print(f"level {level * 1e3:+.0f} mV  codes {codes_text(codes)}  reference {reference}")
    for number, step in enumerate(steps, 1):
        line = (f"step {number}  {step['level'] / FULL_SCALE:+.2f} FS  codes {codes_text(step['codes'])}"
                f"  errors {step['errors']}")
        back = step["return"]
        if back:
            line += (f"  return {back['level'] * 1e3:+.0f} mV  first {back['codes'][0]}"
                     f"  later {codes_text(back['codes'][1:]) or '-'}  reference {back['reference']}"
                     f"  errors {back['error']}")
        else:
            line += "  no return"
        print(line)


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("--start", type=float, required=True, help="first clock edge judged, s")
    parser.add_argument("--stop", type=float, required=True, help="last clock edge judged, s")
    parser.add_argument("--latency", type=int, required=True, help="clocks from sampling to DOUT")
    parser.add_argument("--delay", type=float, default=3e-9, help="DOUT sampled after the edge, s")
    parser.add_argument("--aperture", type=float, default=6.25e-9, help="sampling instant after the edge, s")
    parser.add_argument("--steps", type=int, help="overdrive steps the run must hold, each with a return")
    options = parser.parse_args(arguments)

    try:
        table = read_table(options.waveform)
        samples = sample_codes(table, options.start, options.stop, options.delay)
        levels, steps = judge(conversions(table, samples, options.latency, options.aperture))
        report(levels, steps)

        returns = [step["return"] for step in steps if step["return"]]
        if options.steps is not None and (len(steps) != options.steps or len(returns) != options.steps):
            raise WaveformError(f"{len(steps)} overdrive steps and {len(returns)} returns in the window, "
                                f"not {options.steps} of each")

        overdriven = sum(len(step["codes"]) for step in steps)
        errors = sum(step["errors"] for step in steps) + sum(back["error"] for back in returns)
        print(f"overdriven_conversions = {overdriven}")
        print(f"return_conversions = {len(returns)}")
        print(f"fold_errors = {errors}")
    except WaveformError as error:
        print(f"fold_errors: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
