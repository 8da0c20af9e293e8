"""Clock-to-output latency of the monitor from a wrdata table.

Every evaluation that starts on a falling clock edge at or after --start must
make its decision: by the next falling edge (or the end of the record) the
output must sit within 30% of the rail that the stimulus asks for, high while
the rail is below the midpoint of its two levels. A decision that is missing,
wrong or undecided fails the run, so no figure is printed. The latency of a
decision is the last crossing of half supply after its edge.
"""

import argparse
import sys

import numpy as np

from measure import MeasureError, after, column, crossings, fail, read_table, supply
from measure.faults import reading


def latencies(time, clock, output, vdd, start):
    """Latency of each decision, in seconds, one entry a decision.

    A decision is a falling clock edge at or after start that is followed
    by an output crossing before the next falling clock edge. Both signals
    are sliced at half the supply. Edges with no crossing are left out and
    nothing is judged here, so a caller that needs every decision right
    uses judged_decisions.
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


def expected_decisions(time, rail, edges, start):
    """True where the rail is below the midpoint of its levels at each edge."""
    window = time >= start
    low, high = np.min(rail[window]), np.max(rail[window])
    if not high > low:
        raise MeasureError("the rail does not move after the start, so no decision is known")
    middle = (low + high) / 2
    at_edges = np.interp(edges, time, rail)
    unclear = np.abs(at_edges - middle) < (high - low) / 4
    if np.any(unclear):
        edge = edges[np.argmax(unclear)]
        raise MeasureError(f"the rail is between its levels at the edge at {edge * 1e9:.3f} ns")
    return at_edges < middle


def judged_decisions(time, clock, output, rail, vdd, start):
    """Judge every evaluation from start on.

    Returns the latencies of the right decisions that changed the output, and the
    numbers of evaluations, missing decisions (the output did not move and ends
    wrong) and wrong ones (it moved and ends wrong or undecided).
    """
    half = vdd / 2
    edges = crossings(time, clock, half, "fall")
    edges = edges[edges >= start]
    if edges.size == 0:
        raise MeasureError(f"no falling clock edge after {start:g} s")
    changes = crossings(time, output, half, "either")
    below = expected_decisions(time, rail, edges, start)

    found = []
    missing = 0
    wrong = 0
    for index, edge in enumerate(edges):
        limit = edges[index + 1] if index + 1 < len(edges) else time[-1]
        moved = changes[(changes > edge) & (changes <= limit)]
        right = reading(np.interp(limit, time, output), vdd) is bool(below[index])
        if right:
            if moved.size:
                found.append(moved[-1] - edge)
        elif moved.size:
            wrong += 1
        else:
            missing += 1
    return np.array(found), edges.size, missing, wrong


def worst_latency(path, clock_name, output_name, rail_name, vdd, start, expect):
    """Largest latency in seconds, and the numbers of decisions found and expected."""
    names, data = read_table(path)
    time = data[:, 0]
    clock = column(names, data, clock_name)
    output = column(names, data, output_name)
    rail = column(names, data, rail_name)
    after(time, start)

    found, evaluations, missing, wrong = judged_decisions(time, clock, output, rail,
                                                         supply(vdd), start)
    right = evaluations - missing - wrong
    if evaluations < expect:
        raise MeasureError(f"{evaluations} evaluations after {start:g} s, {expect} expected")
    if missing or wrong:
        raise MeasureError(f"{right} of {evaluations} decisions found: {missing} missing, "
                           f"{wrong} wrong")
    if found.size == 0:
        raise MeasureError("no decision changed the output, so no latency is measured")
    return float(found.max()), right, evaluations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.latency", description=__doc__)
    parser.add_argument("file", help="wrdata table, time first")
    parser.add_argument("--clock", required=True, help="clock column, evaluation starts on its falling edge")
    parser.add_argument("--output", required=True, help="latch output column")
    parser.add_argument("--rail", required=True, help="stimulus column, the output is high "
                        "while it is below the midpoint of its levels")
    parser.add_argument("--vdd", required=True, type=float, help="supply in volts, sets the 50%% level")
    parser.add_argument("--start", required=True, type=float, help="ignore clock edges before this time (s)")
    parser.add_argument("--expect", required=True, type=int,
                        help="fewest evaluations after --start, each of which must decide right")
    arguments = parser.parse_args(argv)
    if arguments.expect < 1:
        parser.error("--expect must be at least 1")

    try:
        worst, count, expected = worst_latency(arguments.file, arguments.clock, arguments.output,
                                               arguments.rail, arguments.vdd, arguments.start,
                                               arguments.expect)
    except MeasureError as error:
        return fail(parser.prog, error)
    print(f"latency_ns = {worst * 1e9:.6g}")
    print(f"decisions = {count}")
    print(f"decisions_expected = {expected}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
