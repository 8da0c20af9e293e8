"""Waveform measurements run as post scripts of the ngspice benches."""

import math
import sys

import numpy as np


class MeasureError(Exception):
    """The input cannot give a trustworthy figure."""


def read_table(path):
    """Column names and a (rows, columns) array from a wrdata file.

    The file must be written with wr_singlescale and wr_vecnames, so the
    first line holds the names and the first column is time.
    """
    try:
        with open(path, encoding="ascii") as handle:
            lines = [line.split() for line in handle if line.strip()]
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")

    names = [name.lower() for name in lines[0]]
    if names[0] != "time":
        raise MeasureError(f"{path} does not start with a time column")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path} repeats a column name")
    if len(lines) < 3:
        raise MeasureError(f"{path} holds fewer than two rows of data")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(data[:, 0]) < 0):
        raise MeasureError(f"time goes backwards in {path}")
    return names, data


def column(names, data, name):
    """The column called name, or v(name) as wrdata labels a node voltage."""
    wanted = name.lower()
    for candidate in (wanted, f"v({wanted})"):
        if candidate in names:
            return data[:, names.index(candidate)]
    raise MeasureError(f"no column {name} among {' '.join(names)}")


def crossings(time, values, level, direction):
    """Times at which values pass level, linearly interpolated.

    direction is "rise", "fall" or "either". A sample exactly at level
    counts as high, so a waveform that touches the level from below
    without going past it gives no crossing.
    """
    high = values >= level
    before, after = high[:-1], high[1:]
    if direction == "rise":
        found = ~before & after
    elif direction == "fall":
        found = before & ~after
    elif direction == "either":
        found = before != after
    else:
        raise ValueError(f"unknown direction {direction}")

    index = np.nonzero(found)[0]
    start, end = values[index], values[index + 1]
    fraction = (level - start) / (end - start)
    return time[index] + fraction * (time[index + 1] - time[index])


def after(time, start):
    """Mask of the samples at or after start, with at least two samples."""
    mask = time >= start
    if np.count_nonzero(mask) < 2:
        raise MeasureError(f"fewer than two samples after {start:g} s")
    return mask


def supply(value):
    """The supply voltage from the command line, which must be positive."""
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"supply of {value:g} V is not usable")
    return value


def fail(program, error):
    """Report a measurement failure on stderr and return the exit status."""
    print(f"{program}: error: {error}", file=sys.stderr)
    return 1
