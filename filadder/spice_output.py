"""Figures read from ngspice's printed output."""

import math
import re

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)")


class SpiceOutputError(ValueError):
    """ngspice's output is missing, truncated or garbled."""


def read_figures(text, names, end_marker=None):
    """Return {name: value} for every name, from `name = value` lines.

    A run that never printed end_marker was cut short, and a value that
    does not parse as a finite number is garbled; both raise, as does a
    missing name, so that a broken run never yields a figure.
    """
    if end_marker is not None and end_marker not in text:
        raise SpiceOutputError(f"output ends before '{end_marker}': the run was cut short")
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "=" not in line:
            raise SpiceOutputError(f"ngspice reported an error: {line.strip()}")

    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            raw = match.group(2).rstrip(",")
            try:
                value = float(raw)
            except ValueError:
                raise SpiceOutputError(f"{match.group(1)}: '{raw}' is not a number") from None
            if not math.isfinite(value):
                raise SpiceOutputError(f"{match.group(1)} is {raw}")
            found[match.group(1)] = value

    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceOutputError("not in the output: " + ", ".join(missing))
    return found
