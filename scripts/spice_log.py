#!/usr/bin/env python3
# ==============================================================================
# spice_log.py                Figures of ngspice logs and .param lines
# ==============================================================================
"""Read "name = number" lines of an ngspice log, or plain .param lines.

A figure line starts with a name and an equals sign. Its first word after the
sign must be a number (nan and inf are numbers, as ngspice prints them), and
anything after that word, such as the from= and to= of a meas line, is left
alone. The last line of a name wins.

From the shell, `spice_log.py LOG NAME...` prints each value on a line, and
exits 1 when a name is missing or a number is garbled.
"""

import math
import re
import sys

NUMBER = re.compile(r"[-+]?(?:(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|nan|inf)", re.I)
FIGURE = re.compile(r"\s*(\w+)\s*=(?!=)\s*(\S*)")


class SpiceLogError(ValueError):
    """A garbled number, or a figure that is missing or not finite."""


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------
def _read(text, pattern, names, what):
    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        found = pattern.match(line)
        if not found:
            continue
        name, word = found.groups()
        if not NUMBER.fullmatch(word):
            raise SpiceLogError(f"line {number}: {what} {name} reads '{word}', not a number")
        values[name] = float(word)
    for name in names:
        if name not in values:
            raise SpiceLogError(f"no {what} {name}")
        if not math.isfinite(values[name]):
            raise SpiceLogError(f"{what} {name} reads {values[name]}")
    return values


def figures(text, names=()):
    """{name: value} of every figure line of a log. Each of names must be there
    and finite. A garbled number anywhere raises SpiceLogError."""
    return _read(text, FIGURE, names, "figure")


def parameters(text, names):
    """{name: value} of the .param lines of a deck that set a name of names to
    a plain number. A missing name or any other value raises SpiceLogError."""
    wanted = "|".join(re.escape(name) for name in names)
    pattern = re.compile(r"\s*\.param\s+(" + wanted + r")\s*=\s*(\S*)\s*$", re.I)
    return _read(text, pattern, names, "parameter")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------
def main(arguments):
    if len(arguments) < 2:
        sys.exit("usage: spice_log.py LOG NAME...")
    try:
        with open(arguments[0], errors="replace") as log:
            values = figures(log.read(), arguments[1:])
    except (OSError, SpiceLogError) as problem:
        sys.exit(f"spice_log.py: {arguments[0]}: {problem}")
    for name in arguments[1:]:
        print(f"{values[name]:.10g}")


if __name__ == "__main__":
    main(sys.argv[1:])
