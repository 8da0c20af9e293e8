"""Settling time of a slow node, sampled once a clock cycle.

The node is read on each falling edge of the clock at or after the start,
the instant an evaluation begins. Its target is the mean of the same samples
over the second half of a record of the settled circuit, since the clocked
load can leave a node at the sampling instant off its operating point. The
settling time runs from the start to the first sample after which every
sample stays within the band of the target.
"""

import argparse
import sys

import numpy as np

from measure import MeasureError, column, crossings, fail, read_table, supply


def value_or_column(names, data, text):
    try:
        return float(text)
    except ValueError:
        return float(column(names, data, text)[0])


def sampled(time, signal, clock, vdd):
    """The signal at each falling edge of the clock."""
    samples = crossings(time, clock, vdd / 2, "fall")
    return samples, np.interp(samples, time, signal)


def steady_value(time, signal, clock, band, vdd):
    """Mean of the samples in the second half of a settled record."""
    _, values = sampled(time, signal, clock, vdd)
    if values.size < 4:
        raise MeasureError(f"{values.size} clock samples in the settled record, fewer than 4")
    tail = values[values.size // 2:]
    if np.ptp(tail) > band / 2:
        raise MeasureError(f"the settled record moves by {np.ptp(tail) * 1e3:.3f} mV, more "
                           f"than half the band")
    return float(np.mean(tail))


def settling(time, signal, clock, target, band, start, vdd, hold):
    """Seconds from start until the sampled signal stays within band of target."""
    samples, values = sampled(time, signal, clock, vdd)
    values = values[samples >= start]
    samples = samples[samples >= start]
    if samples.size < hold + 1:
        raise MeasureError(f"{samples.size} clock samples after {start * 1e9:.2f} ns, "
                           f"fewer than {hold + 1}")
    outside = np.nonzero(np.abs(values - target) > band)[0]
    first = 0 if outside.size == 0 else outside[-1] + 1
    if samples.size - first < hold:
        last = values[-1]
        raise MeasureError(f"not settled: {samples.size - first} samples within "
                           f"{band * 1e3:g} mV of {target:.5f} V at the end, fewer than {hold} "
                           f"(last {last:.5f} V)")
    return samples[first] - start


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("--signal", required=True)
    parser.add_argument("--clock", required=True)
    parser.add_argument("--steady", required=True, help="record of the settled circuit")
    parser.add_argument("--start", required=True, help="a time in seconds, or a column")
    parser.add_argument("--band", type=float, required=True, help="half width in volts")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--hold", type=int, required=True,
                        help="least number of samples within the band at the end")
    parser.add_argument("--name", default="settle_ns")
    args = parser.parse_args(argv)
    try:
        if not args.band > 0:
            raise MeasureError(f"band of {args.band:g} V is not usable")
        vdd = supply(args.vdd)
        names, data = read_table(args.steady)
        target = steady_value(data[:, 0], column(names, data, args.signal),
                              column(names, data, args.clock), args.band, vdd)
        names, data = read_table(args.file)
        seconds = settling(
            data[:, 0], column(names, data, args.signal), column(names, data, args.clock),
            target, args.band, value_or_column(names, data, args.start), vdd, args.hold)
    except MeasureError as error:
        return fail("measure.settle", error)
    print(f"settled_value_v = {target:.6f}")
    print(f"{args.name} = {seconds * 1e9:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
