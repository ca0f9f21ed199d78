"""Reading "name = number" lines printed by ngspice decks."""

import math
import re

LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_.]*)\s*=\s*(\S+)")


class BenchOutputError(RuntimeError):
    """A bench printed no value, or one that is not a number."""


def read_figures(text, names):
    """Return {name: float} for each requested name, the last value printed.

    A name that is missing, or whose value is not a finite number, raises
    BenchOutputError naming it, so that a broken run can never read as zero.
    """
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match.group(1) in names:
            found[match.group(1)] = match.group(2)

    values = {}
    for name in names:
        if name not in found:
            raise BenchOutputError(f"bench output has no value for '{name}'")
        raw = found[name]
        try:
            value = float(raw)
        except ValueError:
            raise BenchOutputError(f"bench output for '{name}' is not a number: '{raw}'") from None
        if not math.isfinite(value):
            raise BenchOutputError(f"bench output for '{name}' is not finite: '{raw}'")
        values[name] = value
    return values
