#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# ramp.py   stage trim searches, then a one-LSB ramp in segments
# ------------------------------------------------------------------------------
# The trim codes are searched on each stage alone, because a search from
# reset costs over 100 clocks of the whole core. The whole core then takes the
# codes through TRIM_IN.

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

from adc_codes import LSB, code_errors, codes_seen, order_errors, sample_codes  # noqa: E402
from adc_runs import PERIOD, BenchError, deck_text, dones, segment, simulate  # noqa: E402
from supply_power import average_power, table_activity  # noqa: E402
from trim_search import SearchError, read_search  # noqa: E402
from waveform import WaveformError, column  # noqa: E402

LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" \
    / "sg13g2_stdcell_typ_1p20V_25C.lib"
RTL = ["adc_logic.sv", "alignment.sv", "calibration.sv", "trim_select.sv", "thermometer.sv"]

# logic inputs in the segment table and their ports
DECISIONS = {"d1up": "d1[0]", "d1dn": "d1[1]", "d2up": "d2[0]", "d2dn": "d2[1]", "d3up": "d3[0]", "d3dn": "d3[1]"}
FLASH = {f"f{k}": f"flash[{k}]" for k in range(7)}

POWER_UP = 150e-9                       # supplies, bias and reset
LATENCY = 3                             # clock edges from sampling to DOUT
APERTURE = 6.25e-9                      # sampling instant after the CLK rise


# ------------------------------------------------------------------------------
# Stage searches
# ------------------------------------------------------------------------------

def search(folder, stage):
    text = deck_text(ROOT / "bench" / "stage_search.sp", f"stage {stage} trim search",
                     includes=[f"$ROOT/bench/search_stage{stage}.spice"])
    log = simulate(folder, text)
    try:
        code, _ = read_search(log)
    except SearchError as error:
        raise BenchError(f"stage {stage} search in {folder}: {error}") from None
    return code


# ------------------------------------------------------------------------------
# Logic power
# ------------------------------------------------------------------------------

def logic_power(folder, tables, trims, start):
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "adc_logic.v"
    script = (f"read_slang {' '.join(str(ROOT / 'rtl' / name) for name in RTL)} --top adc_logic; "
              f"synth -top adc_logic -flatten; dfflibmap -liberty {LIBERTY}; abc -liberty {LIBERTY}; "
              f"hilomap -hicell sg13g2_tiehi L_HI -locell sg13g2_tielo L_LO; opt_clean; "
              f"write_verilog -noattr {netlist}")
    with open(folder / "yosys.log", "w") as log:
        done = subprocess.run(["yosys", "-q", "-p", script], stdout=log, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL, env=os.environ | {"TMPDIR": "/tmp"})
    if done.returncode != 0 or not netlist.is_file():
        raise BenchError(f"Yosys failed, see {folder / 'yosys.log'}")

    # inputs the ramp never moves are held at their level
    levels = table_activity(tables, list(DECISIONS) + list(FLASH), 0.5 * max(column(tables[0], "clk_pad")), start)
    lines = []
    for name, port in (DECISIONS | FLASH).items():
        density, duty = levels[name]
        lines.append(f"set_power_activity -input_ports {{{port}}} -activity {density * PERIOD:.5f} -duty {duty:.4f}")
    word = (trims[2] << 14) | (trims[1] << 7) | trims[0]
    for bit in range(21):
        lines.append(f"set_power_activity -input_ports {{trim_in[{bit}]}} -activity 0 -duty {(word >> bit) & 1}")
    lines.append("set_power_activity -input_ports {rst_n trim_load} -activity 0 -duty 1")
    (folder / "activity.tcl").write_text("\n".join(lines) + "\n")

    with open(folder / "sta.log", "w") as log:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "bench" / "logic_power.tcl")],
                              cwd=folder, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                              env=os.environ | {"LIBERTY": str(LIBERTY), "NETLIST": str(netlist),
                                                "ACTIVITY": str(folder / "activity.tcl")})
    text = (folder / "sta.log").read_text(errors="replace")
    found = re.findall(r"^logic_power_mw = (\S+)$", text, re.M)
    if done.returncode != 0 or len(found) != 1:
        raise BenchError(f"OpenSTA gave no logic power, see {folder / 'sta.log'}")
    return float(found[0])


# ------------------------------------------------------------------------------
# Ramp
# ------------------------------------------------------------------------------

def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--segments", type=int, default=3)
    parser.add_argument("--samples", type=int, default=22, help="code centres in each segment")
    parser.add_argument("--first", type=int, default=-1, help="code whose centre starts the ramp")
    options = parser.parse_args(arguments)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    corner = os.environ.get("SIGNOFF_CORNER", "")

    try:
        with ThreadPoolExecutor(3) as pool:
            runs = [pool.submit(search, folder / f"search{stage}", stage) for stage in (1, 2, 3)]
            trims = [run.result() for run in runs]
        for stage, code in enumerate(trims, start=1):
            print(f"trim{stage} = {code}")
        print(f"search_range = {int(any(code in (0, 127) for code in trims))}")

        # segment k holds code centres first + k*samples onwards
        with ThreadPoolExecutor(options.segments) as pool:
            runs = []
            for index in range(options.segments):
                first = options.first + index * options.samples
                low = (first - 31.5) * LSB
                high = low + (options.samples - 1) * LSB
                runs.append(pool.submit(segment, folder / f"segment{index + 1}",
                                        f"ramp segment {index + 1} of {options.segments}",
                                        f"{low:.6f}", f"{high:.6f}", options.samples - 1, trims))
            tables = [run.result() for run in runs]

        codes, worst, ramp_dones = [], 0, 0
        ramp_start = POWER_UP + 8 * PERIOD
        for table in tables:
            # from the clock that samples the segment's first level
            samples = sample_codes(table, ramp_start - PERIOD, table["time"][-1] - PERIOD, 3e-9)
            codes += [code for _, code in samples]
            worst = max(worst, code_errors(table, samples, LATENCY, APERTURE))
            ramp_dones += dones(table, ramp_start)
        print(f"conversions = {len(codes)}")
        print(f"codes_seen = {codes_seen(codes)}")
        print(f"order_errors = {order_errors(codes)}")
        print(f"code_error_lsb = {worst}")
        print(f"forced_dones = {ramp_dones}")
        print("codes: " + " ".join(str(code) for code in codes))

        # Power comes from the middle segment. The logic's share is taken at the
        # typical corner only, because the timer reads the typical library.
        middle = tables[len(tables) // 2]
        analog = 1e3 * average_power(middle["time"], column(middle, "supply_power"), POWER_UP, PERIOD)
        print(f"analog_power_mw = {analog:.4f}")
        if corner == "tt":
            logic = logic_power(folder / "logic", tables, trims, ramp_start)
            print(f"logic_power_mw = {logic:.4f}")
            print(f"power_mw = {analog + logic:.4f}")
    except (WaveformError, BenchError) as error:
        print(f"ramp: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
