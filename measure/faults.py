"""Trip faults of the whole monitor over a droop waveform.

A decision is captured on each rising clock edge and belongs to the evaluation
that started on the falling edge before it. It is judged against the rail over
the last 0.5 ns (or --lookback) before that evaluation started: if the rail stayed more than
10 mV below the threshold the decision must be "below" (trip high), if it stayed
more than 10 mV above it must be "healthy" (trip low), and otherwise either is
accepted. A trip output that is not within 30% of a rail at the capture edge is
a fault whenever the decision is judged. With --supply, only the captures after
the supply has come within --band of --vdd for good are judged (power-up), and
--mask leaves out as many captures after that as the logic throws away after reset.
With --reference as well, each judged capture whose evaluation started before the
reference, read at every evaluation start, stayed within --settle-band of its final value
is counted as unsettled, so a mask shorter than the reference's settling fails even where
the rail is too far from the threshold for a wrong decision to show it.
"""

import argparse
import pathlib
import re
import sys

import numpy as np

from measure import MeasureError, column, crossings, fail, read_table, supply

MARGIN = 0.010
LOOKBACK = 0.5e-9
LEVEL_BAND = 0.3
# the band that the logic's masks are sized for
SETTLE_BAND = 0.5e-3
# evaluation starts at the end of the record that give the reference's final value
FINAL_SAMPLES = 16


def expectation(time, rail, start, threshold, lookback=LOOKBACK):
    """True if the rail must read below the threshold for the evaluation at start,
    False if it must read healthy, None if either is accepted or the lookback
    lies before the record."""
    window = (time >= start - lookback) & (time <= start)
    if start - lookback < time[0] or not np.any(window):
        return None
    lowest = min(np.min(rail[window]), np.interp(start - lookback, time, rail))
    highest = max(np.max(rail[window]), np.interp(start - lookback, time, rail))
    if highest < threshold - MARGIN:
        return True
    if lowest > threshold + MARGIN:
        return False
    return None


def reading(level, vdd):
    """True for a captured "below", False for "healthy", None for a level
    too near mid-supply to count as a decision."""
    half = vdd / 2
    if abs(level - half) < LEVEL_BAND * vdd:
        return None
    return bool(level > half)


def settled(time, values, final, band):
    """First time after which values stay within band (a fraction) of final."""
    outside = np.nonzero(np.abs(values - final) > band * abs(final))[0]
    if outside.size == 0:
        return time[0]
    last = outside[-1]
    if last + 1 >= len(time):
        raise MeasureError(f"the supply is not within {band:.1%} of {final:g} V by the end")
    return time[last + 1]


def rtl_parameter(path, name):
    """Value of the integer parameter name in a SystemVerilog file."""
    try:
        text = pathlib.Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    found = re.findall(rf"\bparameter\s+int\s+{re.escape(name)}\s*=\s*(\d+)\s*[,)\n]", text)
    if len(found) != 1:
        raise MeasureError(f"{len(found)} integer parameters {name} in {path}, expected one")
    return int(found[0])


def mask_count(value, names, data):
    """A mask given as a count, as FILE:PARAMETER of the RTL, or as a column."""
    try:
        return float(value)
    except ValueError:
        pass
    if ":" in value:
        path, name = value.rsplit(":", 1)
        return rtl_parameter(path, name)
    return float(column(names, data, value)[0])


def unmasked(time, clock, vdd, settle, count):
    """Time of the first capture after settle that the logic keeps, when it throws
    away the first count rising clock edges at or after settle."""
    if not np.isfinite(count) or count < 0 or count != int(count):
        raise MeasureError(f"a mask of {count:g} captures is not a count")
    rises = crossings(time, clock, vdd / 2, "rise")
    rises = rises[rises >= settle]
    if rises.size <= count:
        raise MeasureError(f"{rises.size} captures after the supply settled, "
                           f"none left after a mask of {int(count)}")
    return rises[int(count)]


def reference_settled(time, reference, clock, vdd, band=SETTLE_BAND, final=FINAL_SAMPLES):
    """Start of the first evaluation from which the reference, read at each evaluation
    start, stays within band of its mean over the last final evaluation starts."""
    starts = crossings(time, clock, vdd / 2, "fall")
    if starts.size < 2 * final:
        raise MeasureError(f"{starts.size} evaluations in the record, fewer than {2 * final}")
    values = np.interp(starts, time, reference)
    tail = values[-final:]
    if np.ptp(tail) > band:
        raise MeasureError(f"the reference still moves by {np.ptp(tail) * 1e3:.3f} mV over the last "
                           f"{final} evaluations, so it has not settled by the end")
    outside = np.nonzero(np.abs(values - np.mean(tail)) > band)[0]
    return starts[0] if outside.size == 0 else starts[outside[-1] + 1]


def unsettled(time, clock, vdd, start, settled_at):
    """Captures at or after start whose evaluation began before settled_at."""
    falls = crossings(time, clock, vdd / 2, "fall")
    rises = crossings(time, clock, vdd / 2, "rise")
    count = 0
    for capture in rises[rises >= start]:
        earlier = falls[falls < capture]
        if earlier.size and earlier[-1] < settled_at:
            count += 1
    return count


def judge(time, rail, clock, trip, threshold, vdd, start=None, lookback=LOOKBACK):
    """Return (faults, judged, details) for one waveform.

    With start, only the captures at or after start are judged.
    """
    half = vdd / 2
    falls = crossings(time, clock, half, "fall")
    rises = crossings(time, clock, half, "rise")
    faults = 0
    judged = 0
    details = []
    for capture in rises:
        if start is not None and capture < start:
            continue
        earlier = falls[falls < capture]
        if earlier.size == 0:
            continue
        evaluation = earlier[-1]
        expect_below = expectation(time, rail, evaluation, threshold, lookback)
        if expect_below is None:
            continue
        judged += 1
        level = np.interp(capture, time, trip)
        if reading(level, vdd) is not expect_below:
            faults += 1
            details.append((evaluation, capture, expect_below, level))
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
    parser.add_argument("--supply", help="judge only the captures after this column has "
                        "settled within --band of --vdd")
    parser.add_argument("--band", type=float, default=0.01)
    parser.add_argument("--mask", help="captures after the supply has settled that are not "
                        "judged: a count, FILE:PARAMETER of the RTL, or the name of a column")
    parser.add_argument("--lookback", type=float, default=LOOKBACK,
                        help="time in seconds the rail must stay past the margin before an evaluation")
    parser.add_argument("--reference", help="the reference column: with --mask, count the judged "
                        "captures taken before it settles")
    parser.add_argument("--settle-band", type=float, default=SETTLE_BAND,
                        help="band in volts around the reference's final value")
    parser.add_argument("--prefix", default="", help="put before each figure's name")
    args = parser.parse_args(argv)
    if not args.settle_band > 0:
        parser.error("--settle-band must be positive")
    if not args.lookback > 0:
        parser.error("--lookback must be positive")
    try:
        names, data = read_table(args.file)
        try:
            threshold = float(args.threshold)
        except ValueError:
            threshold = float(column(names, data, args.threshold)[0])
        vdd = supply(args.vdd)
        start = None
        if args.supply:
            start = settled(data[:, 0], column(names, data, args.supply), vdd, args.band)
            print(f"supply_settled_ns = {start * 1e9:.3f}")
            if args.mask is not None:
                mask = mask_count(args.mask, names, data)
                start = unmasked(data[:, 0], column(names, data, args.clock), vdd, start, mask)
                print(f"first_judged_ns = {start * 1e9:.3f}")
        elif args.mask is not None:
            raise MeasureError("--mask counts from the settled supply, so it needs --supply")
        late = None
        if args.reference is not None:
            if args.mask is None:
                raise MeasureError("--reference is judged against the mask, so it needs --mask")
            clock = column(names, data, args.clock)
            settled_at = reference_settled(data[:, 0], column(names, data, args.reference), clock, vdd,
                                           args.settle_band)
            print(f"reference_settled_ns = {settled_at * 1e9:.3f}")
            late = unsettled(data[:, 0], clock, vdd, start, settled_at)
        faults, judged, details = judge(
            data[:, 0], column(names, data, args.rail), column(names, data, args.clock),
            column(names, data, args.trip), threshold, vdd, start, args.lookback)
        if judged < args.expect:
            raise MeasureError(f"{judged} decisions judged, fewer than {args.expect}")
    except MeasureError as error:
        return fail("measure.faults", error)
    for start, capture, expect_below, level in details:
        want = "below" if expect_below else "healthy"
        print(f"fault: evaluation at {start * 1e9:.2f} ns should read {want}, "
              f"trip {level:.3f} V at {capture * 1e9:.2f} ns")
    print(f"{args.prefix}decisions_judged = {judged}")
    print(f"{args.prefix}trip_faults = {faults}")
    if late is not None:
        print(f"{args.prefix}unsettled_captures = {late}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
