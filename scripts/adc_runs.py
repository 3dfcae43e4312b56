# ------------------------------------------------------------------------------
# adc_runs.py   whole-ADC and stage decks run from Python
# ------------------------------------------------------------------------------

import os
import subprocess
from pathlib import Path

from forced_dones import EARLY, forced, stage_dones
from waveform import column, read_table

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "build" / "rtl" / "adc_logic.vvp"
PERIOD = 12.5e-9


class BenchError(Exception):
    pass


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_text(template, title, parameters=(), trims=None, includes=()):
    """The template with the sign-off header and cells in front, the logic
    linked into the run folder, and its parameters set last. ngspice reads
    $ROOT in the includes from the environment."""
    body = Path(template).read_text().split("\n", 1)[1]
    body = body.replace('"$ROOT/build/rtl/adc_logic.vvp"', '"./adc_logic.vvp"')
    if trims is not None:
        for stage, code in enumerate(trims, start=1):
            body = body.replace(f'"+trim{stage}=64"', f'"+trim{stage}={code}"')
    lines = [title, f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
    lines += [f".include {path}" for path in includes]
    lines += [body]
    lines += [f".param {name}={value}" for name, value in parameters]
    return "\n".join(lines) + "\n"


def simulate(folder, text, output=None):
    """Run one deck in its own folder. Returns the table of output, or the
    log's text when the deck writes no table."""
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
    if done.returncode != 0 or bad or (output is not None and not (folder / output).is_file()):
        for line in bad[:5]:
            print(f"{folder.name}: {line}")
        raise BenchError(f"the simulation in {folder} failed (exit {done.returncode})")
    return text if output is None else read_table(folder / output)


# ------------------------------------------------------------------------------
# Ramp segments
# ------------------------------------------------------------------------------

def segment(folder, title, low, high, samples, trims, extra=()):
    parameters = [("segment_low", low), ("segment_high", high), ("samples", samples), *extra]
    text = deck_text(ROOT / "bench" / "ramp_segment.sp", title, parameters, trims)
    return simulate(folder, text, "segment.dat")


def dones(table, start):
    times, total = table["time"], 0
    for stage, name in EARLY.items():
        early = column(table, name)
        total += forced(stage_dones(times, column(table, f"done{stage}"), early, 0.5 * max(early), start, times[-1]))
    return total
