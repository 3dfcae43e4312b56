#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# trim_search.py   trim code of a stage search log
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

TRIAL = re.compile(r"^trial (\S+) residue_mv (\S+) done_rise (\S+) done_fall (\S+)\s*$", re.M)
CODE = re.compile(r"^trim = (\S+)\s*$", re.M)
WEIGHTS = (64, 32, 16, 8, 4, 2, 1)


class SearchError(Exception):
    pass


def read_search(text):
    """The trials and final code of one search. Each trial sits half a step
    above code + weight - 1, and a negative residue there keeps the bit."""
    trials = TRIAL.findall(text)
    found = CODE.findall(text)
    if len(trials) != len(WEIGHTS) or len(found) != 1:
        raise SearchError(f"{len(trials)} trials and {len(found)} final codes, expected 7 and 1")
    try:
        codes = [round(float(trial)) for trial, _, _, _ in trials]
        residues = [float(residue) for _, residue, _, _ in trials]
        final = round(float(found[0]))
    except ValueError:
        raise SearchError("unreadable number in a trial or the final code") from None

    code = 0
    for weight, trial, residue in zip(WEIGHTS, codes, residues):
        if trial != code + weight - 1:
            raise SearchError(f"trial at {trial} where {code + weight - 1} was due")
        code += weight if residue < 0 else 0
    if code != final:
        raise SearchError(f"final code {final} against {code} from the trials")
    return code, residues


def main(arguments=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("log")
    parser.add_argument("--stage", type=int, required=True)
    options = parser.parse_args(arguments)

    try:
        path = Path(options.log)
        if not path.is_file():
            raise SearchError(f"{path}: no such log")
        code, residues = read_search(path.read_text(errors="replace"))
    except SearchError as error:
        print(f"trim_search: {error}", file=sys.stderr)
        return 1
    print(f"trim{options.stage} = {code}")
    print(f"last_residue{options.stage}_mv = {residues[-1]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
