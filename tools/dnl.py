#!/usr/bin/env python3
import math
import os
import sys

CODES = 256
SLACK = 1e-6   # a swept code as wrdata prints it may differ from the integer by float rounding


class InputError(Exception):
    pass


def steps_lsb(currents):
    """DNL in LSB of the step into each code 1 to 255, against the end-point LSB
    (I255 - I0)/255. Iref is not needed: the DNL is a ratio of steps."""
    if len(currents) != CODES:
        raise InputError(f"wants {CODES} currents, one a code, got {len(currents)}")
    for code, i in enumerate(currents):
        if not math.isfinite(i):
            raise InputError(f"current at code {code} is {i}")
    lsb = (currents[-1] - currents[0]) / (CODES - 1)
    if not lsb > 0:
        raise InputError(f"the current does not rise from code 0 to {CODES - 1} "
                         f"({currents[0]:.6g} to {currents[-1]:.6g} A): write the current "
                         "that flows out of the DAC's output")
    return [(currents[k] - currents[k - 1]) / lsb - 1 for k in range(1, CODES)]


def dnl(currents):
    """(largest |DNL| in LSB, the code at the top of that step, 1 when every step rises
    else 0). Of equal |DNL| the lowest code is taken."""
    worst, code = 0.0, 1
    for k, d in enumerate(steps_lsb(currents), 1):
        if abs(d) > worst:
            worst, code = abs(d), k
    monotonic = int(all(b > a for a, b in zip(currents, currents[1:])))
    return worst, code, monotonic


def read(path):
    """The currents of a file as ngspice's wrdata writes one vector: a line "code current"
    for each code 0 to 255 in order, no header. Blank lines are skipped."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise InputError(f"cannot read {path}: {e.strerror}")
    currents = []
    for n, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise InputError(f"{path}:{n}: wants two columns, code and current, "
                             f"got {len(fields)}")
        try:
            x, i = float(fields[0]), float(fields[1])
        except ValueError:
            raise InputError(f"{path}:{n}: not a number: {line.strip()!r}")
        if not (math.isfinite(x) and math.isfinite(i)):
            raise InputError(f"{path}:{n}: not a finite number: {line.strip()!r}")
        code = len(currents)
        if abs(x - code) > SLACK:
            raise InputError(f"{path}:{n}: code {fields[0]} where {code} was due")
        currents.append(i)
    if len(currents) != CODES:
        raise InputError(f"{path}: wants {CODES} points, codes 0 to {CODES - 1}, "
                         f"got {len(currents)}")
    return currents


def main(argv):
    if len(argv) != 2:
        print("usage: dnl.py FILE (wrdata columns: code, current in A)", file=sys.stderr)
        return 2

    # a post line may hand on $SIGNOFF_DIR unexpanded
    path = os.path.expandvars(argv[1])
    try:
        currents = read(path)
        worst, code, monotonic = dnl(currents)
    except InputError as e:
        print(f"dnl.py: {e}", file=sys.stderr)
        return 2

    print(f"dnl_lsb = {worst:.6g}")
    print(f"dnl_code = {code}")
    print(f"monotonic = {monotonic}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
