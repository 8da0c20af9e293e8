"""Latency gained by the current reuse, from one table with both copies."""

import argparse
import sys

from measure import MeasureError, after, column, fail, read_table, supply
from measure.latency import judged_decisions


def reuse_gain(path, clock_name, rail_name, working_name, held_name, vdd, start, expect):
    """Worst latency of each copy in seconds and the gain (held minus working).

    Every evaluation of both copies is judged against the input, so a missing or
    wrong decision fails the measurement rather than leaving the worst case out.
    """
    names, data = read_table(path)
    time = data[:, 0]
    clock = column(names, data, clock_name)
    rail = column(names, data, rail_name)
    after(time, start)

    worst = {}
    for label, name in (("working", working_name), ("held", held_name)):
        found, evaluations, missing, wrong = judged_decisions(
            time, clock, column(names, data, name), rail, supply(vdd), start)
        if evaluations < expect:
            raise MeasureError(f"{name}: {evaluations} evaluations after {start:g} s, {expect} expected")
        if missing or wrong:
            raise MeasureError(f"{name}: {missing} decisions missing and {wrong} wrong "
                               f"of {evaluations}")
        if found.size < evaluations:
            raise MeasureError(f"{name}: {evaluations - found.size} decisions left the output "
                               "where it was, so every decision must flip it")
        worst[label] = float(found.max())
    return worst["working"], worst["held"], worst["held"] - worst["working"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.acr", description=__doc__)
    parser.add_argument("file", help="wrdata table, time first")
    parser.add_argument("--clock", required=True, help="clock column, evaluation starts on its falling edge")
    parser.add_argument("--input", required=True,
                        help="positive input source column; the output is high while it is below its midpoint")
    parser.add_argument("--working", required=True, help="output of the copy with working current reuse")
    parser.add_argument("--held", required=True, help="output of the copy with the reuse switches held open")
    parser.add_argument("--vdd", required=True, type=float, help="supply in volts, sets the 50%% level")
    parser.add_argument("--start", required=True, type=float, help="ignore clock edges before this time (s)")
    parser.add_argument("--expect", required=True, type=int, help="fewest decisions each copy must make")
    arguments = parser.parse_args(argv)
    if arguments.expect < 1:
        parser.error("--expect must be at least 1")

    try:
        working, held, gain = reuse_gain(arguments.file, arguments.clock, arguments.input, arguments.working,
                                         arguments.held, arguments.vdd, arguments.start,
                                         arguments.expect)
    except MeasureError as error:
        return fail(parser.prog, error)
    print(f"latency_reuse_ns = {working * 1e9:.6g}")
    print(f"latency_held_ns = {held * 1e9:.6g}")
    print(f"reuse_gain_ps = {gain * 1e12:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
