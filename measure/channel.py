"""Captures of the whole monitor after each channel change.

A change is taken to end on the last rising clock edge before en rises (the
third edge of the logic's sequence). Every capture after that edge, up to the
one on which en falls again for the next change, is judged as in
measure.faults against the rail of the channel that sel picks at the start of
its evaluation. For each change we count the wrong or undecided captures
before the first right one, and those over the whole span.
"""

import argparse
import sys

import numpy as np

from measure import MeasureError, column, crossings, fail, read_table, supply
from measure.faults import expectation, reading


def selected(time, select, at, vdd):
    """Channel number that the select bits (least significant first) give at time at."""
    channel = 0
    for bit, values in enumerate(select):
        if np.interp(at, time, values) > vdd / 2:
            channel += 1 << bit
    return channel


def changes(time, clock, enable, select, rails, trip, threshold, vdd):
    """One (third_edge, channel, leading, total, judged) entry a change."""
    if len(rails) != 1 << len(select):
        raise MeasureError(f"{len(select)} select bits need {1 << len(select)} rails, "
                           f"not {len(rails)}")
    half = vdd / 2
    rises = crossings(time, clock, half, "rise")
    falls = crossings(time, clock, half, "fall")
    enables = crossings(time, enable, half, "rise")
    disables = crossings(time, enable, half, "fall")

    found = []
    for raised in enables:
        before = rises[rises < raised]
        if before.size == 0:
            raise MeasureError(f"en rises at {raised * 1e9:.2f} ns before any clock edge")
        third = before[-1]
        later = disables[disables > raised]
        end = later[0] if later.size else np.inf
        leading = 0
        total = 0
        judged = 0
        right_seen = False
        channel = None
        for capture in rises[(rises > third) & (rises <= end)]:
            evaluation = falls[falls < capture][-1]
            channel_now = selected(time, select, evaluation, vdd)
            if channel is None:
                channel = channel_now
            elif channel_now != channel:
                raise MeasureError(f"sel moves while en is high at {capture * 1e9:.2f} ns")
            expect_below = expectation(time, rails[channel], evaluation, threshold)
            if expect_below is None:
                continue
            judged += 1
            if reading(np.interp(capture, time, trip), vdd) is expect_below:
                right_seen = True
            else:
                total += 1
                if not right_seen:
                    leading += 1
        if not right_seen:
            raise MeasureError(f"no right capture after the change ending at "
                               f"{third * 1e9:.2f} ns ({judged} judged)")
        found.append((third, channel, leading, total, judged))
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--trip", required=True)
    parser.add_argument("--enable", required=True)
    parser.add_argument("--select", action="append", required=True,
                        help="select bits, least significant first")
    parser.add_argument("--rail", action="append", required=True,
                        help="rail of each channel, in channel order")
    parser.add_argument("--threshold", required=True,
                        help="a value in volts, or the name of a column")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--changes", type=int, required=True,
                        help="number of channel changes in the record")
    parser.add_argument("--expect", type=int, required=True,
                        help="least number of judged captures after each change")
    args = parser.parse_args(argv)
    try:
        names, data = read_table(args.file)
        try:
            threshold = float(args.threshold)
        except ValueError:
            threshold = float(column(names, data, args.threshold)[0])
        found = changes(
            data[:, 0], column(names, data, args.clock), column(names, data, args.enable),
            [column(names, data, name) for name in args.select],
            [column(names, data, name) for name in args.rail],
            column(names, data, args.trip), threshold, supply(args.vdd))
        if len(found) != args.changes:
            raise MeasureError(f"{len(found)} channel changes found, not {args.changes}")
        for third, _, _, _, judged in found:
            if judged < args.expect:
                raise MeasureError(f"{judged} captures judged after the change ending at "
                                   f"{third * 1e9:.2f} ns, fewer than {args.expect}")
    except MeasureError as error:
        return fail("measure.channel", error)
    for third, channel, leading, total, judged in found:
        print(f"change to channel {channel}, third edge at {third * 1e9:.2f} ns: "
              f"{leading} wrong before the first right capture, {total} wrong of {judged}")
    for _, _, leading, total, _ in found:
        print(f"channel_change_wrong_captures = {leading}")
        print(f"channel_change_all_wrong_captures = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
