"""Kickback on the sense node and preamplifier swings from a wrdata table."""

import argparse
import re
import sys

import numpy as np

from measure import MeasureError, after, column, fail, read_table


def peak_kickback(time, sense, reference, start):
    """Largest |sense - reference| at or after start, in volts."""
    mask = after(time, start)
    return float(np.max(np.abs(sense[mask] - reference[mask])))


def swing(time, values, start):
    """Peak-to-peak of values at or after start, in volts."""
    mask = after(time, start)
    return float(np.ptp(values[mask]))


def label(name):
    """Figure name for a column, e.g. v(xdut.tail) gives xdut_tail."""
    inner = re.fullmatch(r"(?i)v\((.*)\)", name)
    text = re.sub(r"\W+", "_", inner[1] if inner else name).strip("_").lower()
    if not re.fullmatch(r"[a-z_]\w*", text):
        raise MeasureError(f"column {name} gives no usable figure name")
    return text


def measure(path, sense_name, reference_name, start, swing_names):
    """Kickback in volts and a list of (label, swing in volts)."""
    names, data = read_table(path)
    time = data[:, 0]
    sense = column(names, data, sense_name)
    reference = column(names, data, reference_name)
    kick = peak_kickback(time, sense, reference, start)
    swings = [(label(name), swing(time, column(names, data, name), start)) for name in swing_names]
    labels = [name for name, _ in swings]
    if len(set(labels)) != len(labels):
        raise MeasureError(f"two swing columns share a figure name among {' '.join(labels)}")
    return kick, swings


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.kickback", description=__doc__)
    parser.add_argument("file", help="wrdata table, time first")
    parser.add_argument("--sense", required=True, help="mux output column")
    parser.add_argument("--reference", required=True, help="ideal rail node behind the source resistor")
    parser.add_argument("--start", required=True, type=float, help="ignore samples before this time (s)")
    parser.add_argument("--swing", action="append", default=[], metavar="NAME",
                        help="column whose peak-to-peak is printed as NAME_swing_mv, may repeat")
    arguments = parser.parse_args(argv)

    try:
        kick, swings = measure(arguments.file, arguments.sense, arguments.reference,
                               arguments.start, arguments.swing)
    except MeasureError as error:
        return fail(parser.prog, error)
    print(f"kickback_mv = {kick * 1e3:.6g}")
    for name, value in swings:
        print(f"{name}_swing_mv = {value * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
