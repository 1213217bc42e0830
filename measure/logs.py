"""Figures printed in ngspice logs"""

import re

from measure.waveforms import MeasurementError

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """Last value of each named figure printed as 'name = number' in a log."""
    try:
        with open(path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from error

    found = {}
    for line in lines:
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasurementError(f"{path}: {match.group(1)} is not a number: {match.group(2)}") from error
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasurementError(f"{path} does not print {', '.join(missing)}")
    return found
