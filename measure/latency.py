"""Clock-to-output latency of the monitor from a wrdata table."""

import argparse
import sys

import numpy as np

from measure import MeasureError, after, column, crossings, fail, read_table, supply


def latencies(time, clock, output, vdd, start):
    """Latency of each decision, in seconds, one entry a decision.

    A decision is a falling clock edge at or after start that is followed
    by an output crossing before the next falling clock edge. Both signals
    are sliced at half the supply.
    """
    half = vdd / 2
    edges = crossings(time, clock, half, "fall")
    edges = edges[edges >= start]
    changes = crossings(time, output, half, "either")

    found = []
    for index, edge in enumerate(edges):
        limit = edges[index + 1] if index + 1 < len(edges) else np.inf
        later = changes[(changes > edge) & (changes < limit)]
        if later.size:
            found.append(later[0] - edge)
    return np.array(found)


def worst_latency(path, clock_name, output_name, vdd, start, expect):
    """Largest latency in seconds and the number of decisions."""
    names, data = read_table(path)
    time = data[:, 0]
    clock = column(names, data, clock_name)
    output = column(names, data, output_name)
    after(time, start)

    found = latencies(time, clock, output, supply(vdd), start)
    if found.size < expect:
        raise MeasureError(f"{found.size} decisions found after {start:g} s, {expect} expected")
    return float(found.max()), found.size


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.latency", description=__doc__)
    parser.add_argument("file", help="wrdata table, time first")
    parser.add_argument("--clock", required=True, help="clock column, evaluation starts on its falling edge")
    parser.add_argument("--output", required=True, help="latch output column")
    parser.add_argument("--vdd", required=True, type=float, help="supply in volts, sets the 50%% level")
    parser.add_argument("--start", required=True, type=float, help="ignore clock edges before this time (s)")
    parser.add_argument("--expect", required=True, type=int, help="fewest decisions that make a valid run")
    arguments = parser.parse_args(argv)
    if arguments.expect < 1:
        parser.error("--expect must be at least 1")

    try:
        worst, count = worst_latency(arguments.file, arguments.clock, arguments.output,
                                     arguments.vdd, arguments.start, arguments.expect)
    except MeasureError as error:
        return fail(parser.prog, error)
    print(f"latency_ns = {worst * 1e9:.6g}")
    print(f"decisions = {count}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
