#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# transfer_plot.py   DOUT against the input of a ramp run
# ------------------------------------------------------------------------------

import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from adc_codes import ideal_code, sample_codes  # noqa: E402
from waveform import WaveformError, column, read_table, value_at  # noqa: E402


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform")
    parser.add_argument("png")
    parser.add_argument("--start", type=float, default=190e-9)
    parser.add_argument("--latency", type=int, default=3)
    parser.add_argument("--aperture", type=float, default=6.25e-9)
    parser.add_argument("--title", default="okapipe transfer curve, schematic, tt")
    options = parser.parse_args(arguments)

    try:
        table = read_table(options.waveform)
        samples = sample_codes(table, options.start, table["time"][-1] - 4e-9, 3e-9)
        vinp, vinn = column(table, "vinp"), column(table, "vinn")
        inputs, codes, ideal = [], [], []
        for index in range(options.latency, len(samples)):
            when = samples[index - options.latency][0] + options.aperture
            differential = value_at(table["time"], vinp, when) - value_at(table["time"], vinn, when)
            inputs.append(1000 * differential)
            codes.append(samples[index][1])
            ideal.append(ideal_code(differential))
    except WaveformError as error:
        print(f"transfer_plot: {error}", file=sys.stderr)
        return 1

    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    axes.step(inputs, ideal, where="post", color="0.6", label="ideal")
    axes.plot(inputs, codes, "o", markersize=3, label="DOUT")
    axes.set_xlabel("differential input (mV)")
    axes.set_ylabel("output code")
    axes.set_title(options.title)
    axes.grid(True, linewidth=0.3)
    axes.legend()
    figure.tight_layout()
    figure.savefig(options.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
