#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# device_count.py   primitive devices under a SPICE subcircuit
# ------------------------------------------------------------------------------
# Subcircuit calls are expanded through the hierarchy. Kit devices written as
# X instances (sg13_lv_nmos, cap_cmim, rppd and the like) count as primitives
# because their definitions are not in the files given.

import argparse
import re
import sys
from collections import Counter
from pathlib import Path


class NetlistError(Exception):
    pass


def logical_lines(text):
    """Lines with continuations joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError("continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(paths):
    """Map of subcircuit name to its instance lines."""
    subcircuits, current = {}, None
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise NetlistError(f"{path}: no such netlist")
        for line in logical_lines(path.read_text()):
            words = line.split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise NetlistError(f"{path}: .subckt without a name")
                current = words[1].lower()
                subcircuits[current] = []
            elif keyword == ".ends":
                current = None
            elif current is not None and not keyword.startswith("."):
                subcircuits[current].append(words)
    return subcircuits


def instance_model(words):
    """Model or subcircuit of an X instance: the last word that is no parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise NetlistError(f"instance {words[0]} names no model")
    return names[-1].lower()


def count(subcircuits, top, tally=None, multiplier=1):
    tally = Counter() if tally is None else tally
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    for words in subcircuits[top]:
        kind = words[0][0].lower()
        if kind == "x":
            model = instance_model(words)
            if model in subcircuits:
                count(subcircuits, model, tally, multiplier)
            else:
                tally[model] += multiplier
        else:
            tally[kind] += multiplier
    return tally


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("top")
    parser.add_argument("netlists", nargs="+")
    options = parser.parse_args(arguments)
    try:
        tally = count(read_subcircuits(options.netlists), options.top.lower())
    except NetlistError as error:
        print(f"device_count: {error}", file=sys.stderr)
        return 1
    mos = sum(value for name, value in tally.items() if re.search(r"(nmos|pmos)", name))
    print(f"mos_devices = {mos}")
    print(f"all_devices = {sum(tally.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
