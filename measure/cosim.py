"""Captures of the control logic over the whole monitor.

The logic's valid output, read at the start of an evaluation (the falling clock
edge), says whether the capture on the next rising edge counts. A capture that
counts is judged as in measure.faults against the rail that sel picks at the
start of its evaluation and the threshold that the code pins program there
(0.650 V + 10 mV x code). The droop output, read at the falling edge after the
capture, must be high for a rail below the threshold and low for one above.
Captures that count while en is low, captures with valid undefined, and a droop
output that is not low after a masked capture are wrong too.

A run of evaluations with en high in which the selected rail reads below the
threshold is one droop, and some capture that counts must report it. A droop
that none reports adds one to the wrong captures, so the bench keeps its
droops clear of the masks.
"""

import argparse
import sys

import numpy as np

from measure import MeasureError, column, crossings, fail, read_table, supply
from measure.channel import selected
from measure.faults import LOOKBACK, expectation, reading

THRESHOLD_BASE = 0.650
THRESHOLD_STEP = 0.010


def judge(time, clock, valid, droop, enable, select, code, rails, vdd, lookback=LOOKBACK):
    """Return (counted, judged, wrong, droops) for one record.

    wrong holds (capture time, reason) for each wrong capture, droops holds
    [first evaluation, seen] for each droop of the selected rail.
    """
    if len(rails) != 1 << len(select):
        raise MeasureError(f"{len(select)} select bits need {1 << len(select)} rails, "
                           f"not {len(rails)}")
    if not code:
        raise MeasureError("no code pins given")
    half = vdd / 2
    rises = crossings(time, clock, half, "rise")
    falls = crossings(time, clock, half, "fall")

    counted = 0
    judged = 0
    wrong = []
    droops = []
    current = None
    for capture in rises:
        earlier = falls[falls < capture]
        later = falls[falls > capture]
        if earlier.size == 0:
            continue
        if later.size == 0:
            break
        evaluation = earlier[-1]
        readout = later[0]

        # droops of the selected rail
        enabled = reading(np.interp(evaluation, time, enable), vdd)
        expect_below = None
        if enabled:
            channel = selected(time, select, evaluation, vdd)
            threshold = THRESHOLD_BASE + THRESHOLD_STEP * selected(time, code, evaluation, vdd)
            expect_below = expectation(time, rails[channel], evaluation, threshold, lookback)
        if not enabled or expect_below is False:
            current = None
        elif expect_below and current is None:
            current = [evaluation, False]
            droops.append(current)

        # the capture and what the logic made of it
        counts = reading(np.interp(evaluation, time, valid), vdd)
        reported = reading(np.interp(readout, time, droop), vdd)
        if counts is None:
            wrong.append((capture, "valid is undefined"))
            continue
        if not counts:
            if reported is not False:
                wrong.append((capture, "droop is not low after a masked capture"))
            continue
        counted += 1
        if not enabled:
            wrong.append((capture, "the capture counts with en not high"))
            continue
        if expect_below is None:
            continue
        judged += 1
        if reported is not expect_below:
            want = "high" if expect_below else "low"
            wrong.append((capture, f"droop should be {want} for channel {channel} "
                                   f"against {threshold:.3f} V"))
        elif expect_below:
            current[1] = True
    return counted, judged, wrong, droops


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("--clock", required=True)
    parser.add_argument("--valid", required=True)
    parser.add_argument("--droop", required=True)
    parser.add_argument("--enable", required=True)
    parser.add_argument("--select", action="append", required=True,
                        help="select pins, least significant first")
    parser.add_argument("--code", action="append", required=True,
                        help="code pins, least significant first")
    parser.add_argument("--rail", action="append", required=True,
                        help="rail of each channel, in channel order")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--expect", type=int, required=True,
                        help="least number of judged captures")
    parser.add_argument("--droops", type=int, required=True,
                        help="number of droops of the selected rail in the record")
    args = parser.parse_args(argv)
    try:
        names, data = read_table(args.file)
        time = data[:, 0]
        counted, judged, wrong, droops = judge(
            time, column(names, data, args.clock), column(names, data, args.valid),
            column(names, data, args.droop), column(names, data, args.enable),
            [column(names, data, name) for name in args.select],
            [column(names, data, name) for name in args.code],
            [column(names, data, name) for name in args.rail], supply(args.vdd))
        if judged < args.expect:
            raise MeasureError(f"{judged} captures judged, fewer than {args.expect}")
        if len(droops) != args.droops:
            raise MeasureError(f"{len(droops)} droops of the selected rail found, "
                               f"not {args.droops}")
    except MeasureError as error:
        return fail("measure.cosim", error)
    for capture, reason in wrong:
        print(f"wrong capture at {capture * 1e9:.2f} ns: {reason}")
    missed = [start for start, seen in droops if not seen]
    for start in missed:
        print(f"droop from the evaluation at {start * 1e9:.2f} ns is not reported")
    print(f"simulated_ns = {time[-1] * 1e9:.1f}")
    print(f"captures_counted = {counted}")
    print(f"captures_judged = {judged}")
    print(f"droops_missed = {len(missed)}")
    print(f"wrong_captures = {len(wrong) + len(missed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
