"""Bench output files"""

import math
import os
from pathlib import Path

import numpy as np


class InputError(Exception):
    """A bench output that is missing, malformed or out of range."""


def run_dir():
    """Return the run folder of the current signoff run."""
    value = os.environ.get("SIGNOFF_DIR")
    if not value:
        raise InputError("SIGNOFF_DIR is not set")
    path = Path(value)
    if not path.is_dir():
        raise InputError(f"run folder {path} does not exist")
    return path


def env_float(name):
    """Return a numeric environment variable set by signoff."""
    value = os.environ.get(name)
    if value is None or value == "":
        raise InputError(f"{name} is not set")
    try:
        number = float(value)
    except ValueError:
        raise InputError(f"{name}={value!r} is not a number") from None
    if not math.isfinite(number):
        raise InputError(f"{name}={value!r} is not finite")
    return number


def read_table(path, columns, min_rows=2):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    The header must name exactly the given columns, in order, and every
    row must hold that many finite numbers.
    """
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines:
        raise InputError(f"{path} is empty")

    # check header
    header = [name.lower() for name in lines[0].split()]
    wanted = [name.lower() for name in columns]
    if len(header) != len(wanted):
        raise InputError(f"{path}: header has {len(header)} columns, expected {len(wanted)}")
    for index, (found, expected) in enumerate(zip(header, wanted)):
        if found != expected:
            raise InputError(f"{path}: column {index} is {found!r}, expected {expected!r}")

    # parse rows
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(columns):
            raise InputError(f"{path}:{number}: {len(fields)} fields, expected {len(columns)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise InputError(f"{path}:{number}: unparsed line {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise InputError(f"{path}:{number}: value that is not finite")
        rows.append(values)
    if len(rows) < min_rows:
        raise InputError(f"{path}: {len(rows)} rows, expected at least {min_rows}")

    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(wanted)}


def crossings(x, y, level):
    """Return the x values where y crosses level, with the direction (+1 rising, -1 falling)."""
    above = np.asarray(y) - level
    found = []
    previous = None
    for index in range(len(above)):
        if above[index] == 0.0:
            continue
        if previous is not None and (above[previous] > 0) != (above[index] > 0):
            fraction = above[previous] / (above[previous] - above[index])
            position = x[previous] + fraction * (x[index] - x[previous])
            found.append((float(position), 1 if above[index] > 0 else -1))
        previous = index
    return found


def interpolate(x, y, at):
    """Return y linearly interpolated at x = at, which must lie inside x."""
    if not x[0] <= at <= x[-1]:
        raise InputError(f"{at} lies outside {x[0]}..{x[-1]}")
    return float(np.interp(at, x, y))
