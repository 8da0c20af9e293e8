"""Trip faults of the whole monitor over a droop waveform.

A decision is captured on each rising clock edge and belongs to the evaluation
that started on the falling edge before it. It is judged against the rail over
the last 0.5 ns before that evaluation started: if the rail stayed more than
10 mV below the threshold the decision must be "below" (trip high), if it stayed
more than 10 mV above it must be "healthy" (trip low), and otherwise either is
accepted. A trip output that is not within 30% of a rail at the capture edge is
a fault whenever the decision is judged.
"""

import argparse
import sys

import numpy as np

from measure import MeasureError, column, crossings, fail, read_table, supply

MARGIN = 0.010
LOOKBACK = 0.5e-9
LEVEL_BAND = 0.3


def judge(time, rail, clock, trip, threshold, vdd):
    """Return (faults, judged, details) for one waveform."""
    half = vdd / 2
    falls = crossings(time, clock, half, "fall")
    rises = crossings(time, clock, half, "rise")
    faults = 0
    judged = 0
    details = []
    for capture in rises:
        earlier = falls[falls < capture]
        if earlier.size == 0:
            continue
        start = earlier[-1]
        window = (time >= start - LOOKBACK) & (time <= start)
        if start - LOOKBACK < time[0] or not np.any(window):
            continue
        lowest = min(np.min(rail[window]), np.interp(start - LOOKBACK, time, rail))
        highest = max(np.max(rail[window]), np.interp(start - LOOKBACK, time, rail))
        if highest < threshold - MARGIN:
            expect_below = True
        elif lowest > threshold + MARGIN:
            expect_below = False
        else:
            continue
        judged += 1
        level = np.interp(capture, time, trip)
        if abs(level - half) < LEVEL_BAND * vdd:
            ok = False
        else:
            ok = (level > half) == expect_below
        if not ok:
            faults += 1
            details.append((start, capture, expect_below, level))
    return faults, judged, details


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("--rail", required=True)
    parser.add_argument("--clock", required=True)
    parser.add_argument("--trip", required=True)
    parser.add_argument("--threshold", required=True,
                        help="a value in volts, or the name of a column")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--expect", type=int, required=True,
                        help="least number of judged decisions")
    args = parser.parse_args(argv)
    try:
        names, data = read_table(args.file)
        try:
            threshold = float(args.threshold)
        except ValueError:
            threshold = float(column(names, data, args.threshold)[0])
        faults, judged, details = judge(
            data[:, 0], column(names, data, args.rail), column(names, data, args.clock),
            column(names, data, args.trip), threshold, supply(args.vdd))
        if judged < args.expect:
            raise MeasureError(f"{judged} decisions judged, fewer than {args.expect}")
    except MeasureError as error:
        return fail("measure.faults", error)
    for start, capture, expect_below, level in details:
        want = "below" if expect_below else "healthy"
        print(f"fault: evaluation at {start * 1e9:.2f} ns should read {want}, "
              f"trip {level:.3f} V at {capture * 1e9:.2f} ns")
    print(f"decisions_judged = {judged}")
    print(f"trip_faults = {faults}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
