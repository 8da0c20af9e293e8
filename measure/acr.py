"""Latency gained by the current reuse, from one table with both copies."""

import argparse
import sys

from measure import MeasureError, after, column, fail, read_table, supply
from measure.latency import latencies


def reuse_gain(path, clock_name, working_name, held_name, vdd, start, expect):
    """Worst latency of each copy in seconds and the gain (held minus working)."""
    names, data = read_table(path)
    time = data[:, 0]
    clock = column(names, data, clock_name)
    after(time, start)

    worst = {}
    for label, name in (("working", working_name), ("held", held_name)):
        found = latencies(time, clock, column(names, data, name), supply(vdd), start)
        if found.size < expect:
            raise MeasureError(f"{name}: {found.size} decisions after {start:g} s, {expect} expected")
        worst[label] = float(found.max())
    return worst["working"], worst["held"], worst["held"] - worst["working"]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="measure.acr", description=__doc__)
    parser.add_argument("file", help="wrdata table, time first")
    parser.add_argument("--clock", required=True, help="clock column, evaluation starts on its falling edge")
    parser.add_argument("--working", required=True, help="output of the copy with working current reuse")
    parser.add_argument("--held", required=True, help="output of the copy with the reuse switches held open")
    parser.add_argument("--vdd", required=True, type=float, help="supply in volts, sets the 50%% level")
    parser.add_argument("--start", required=True, type=float, help="ignore clock edges before this time (s)")
    parser.add_argument("--expect", required=True, type=int, help="fewest decisions each copy must make")
    arguments = parser.parse_args(argv)
    if arguments.expect < 1:
        parser.error("--expect must be at least 1")

    try:
        working, held, gain = reuse_gain(arguments.file, arguments.clock, arguments.working,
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
