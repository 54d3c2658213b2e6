"""Reading ngspice tables and printing figures."""

import math
import re
import sys
import os
from pathlib import Path

import numpy as np


class MeasurementError(RuntimeError):
    """A run that can't give its figure: a missing file, column or value."""


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set, so there is no run to read")
    return Path(folder)


def read_table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    Every asked column must be there, and every value a finite number.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no data")
    header = [re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in lines[0]]
    try:
        values = np.array(lines[1:], dtype=float)
    except ValueError as error:
        raise MeasurementError(f"{path}: unreadable value ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(header):
        raise MeasurementError(f"{path}: rows do not match the header {header}")
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"{path}: a value is not finite")
    table = {}
    for name in columns:
        if name.lower() not in header:
            raise MeasurementError(f"{path} has no column {name}; it has {header}")
        table[name] = values[:, header.index(name.lower())]
    return table


def post(name, report):
    """Run a post script's report, which prints its figures; 1 with the reason on stderr if it can't."""
    try:
        report()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    return 0


def figure(name, value):
    """Print one figure as signoff reads it; a figure that is not a finite number is an error."""
    if value is None or not math.isfinite(value):
        raise MeasurementError(f"{name} has no finite value")
    print(f"{name} = {value:.6g}")
