#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# sim_cost.py   ngspice iterations and CPU seconds per clock
# ------------------------------------------------------------------------------
# Reads the lines that `rusage traniter trantime` writes into a run log.

import argparse
import re
import sys
from pathlib import Path

PATTERNS = {
    "iterations": re.compile(r"^Transient iterations\s*=\s*([0-9.eE+-]+)\s*$"),
    "seconds": re.compile(r"^Transient analysis time\s*=\s*([0-9.eE+-]+)\s*$"),
}


class LogError(Exception):
    pass


def read_cost(path):
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such log")
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        for name, pattern in PATTERNS.items():
            match = pattern.match(line.strip())
            if match:
                if name in found:
                    raise LogError(f"{path}: more than one transient reported")
                found[name] = float(match.group(1))
    missing = [name for name in PATTERNS if name not in found]
    if missing:
        raise LogError(f"{path}: no line for {', '.join(missing)}")
    return found["iterations"], found["seconds"]


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--clocks", type=float, required=True, help="clock periods simulated")
    options = parser.parse_args(arguments)
    try:
        if options.clocks <= 0:
            raise LogError("the clock count must be positive")
        iterations, seconds = read_cost(options.log)
    except LogError as error:
        print(f"sim_cost: {error}", file=sys.stderr)
        return 1
    print(f"iterations_per_clock = {iterations / options.clocks:.1f}")
    print(f"cpu_s_per_clock = {seconds / options.clocks:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
