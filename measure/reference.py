"""Reference error at the first evaluation after each rail move.

The reference (the ladder's output into the comparator) is read at the start
of each evaluation, the falling clock edge. Its settled value is the mean of
those samples over a window in which the rail stands still. A rail move is a
stretch of the record in which the rail changes by more than --step in all;
moves closer together than the lookback count as one. After each move the
first evaluation that starts a lookback or more after the rail stops is read,
unless the next move has begun by then, and the figure is the largest
distance of those samples from the settled value.
"""

import argparse
import sys

import numpy as np

from measure import MeasureError, column, crossings, fail, read_table, supply

LOOKBACK = 0.5e-9
STEP = 5e-3
STILL = 1e-6


def moves(time, rail, lookback=LOOKBACK, step=STEP):
    """(start, stop) of every stretch in which the rail moves by more than step."""
    moving = np.abs(np.diff(rail)) > STILL
    index = np.nonzero(moving)[0]
    if index.size == 0:
        return []
    stretches = []
    first = last = index[0]
    for sample in index[1:]:
        if time[sample] - time[last + 1] < lookback:
            last = sample
            continue
        stretches.append((first, last + 1))
        first = last = sample
    stretches.append((first, last + 1))

    found = []
    for begin, end in stretches:
        span = rail[begin:end + 1]
        if np.ptp(span) > step:
            found.append((time[begin], time[end]))
    return found


def settled_value(starts, samples, window):
    """Mean of the samples at the evaluation starts inside window."""
    begin, end = window
    inside = (starts >= begin) & (starts <= end)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{np.count_nonzero(inside)} evaluation starts between "
                           f"{begin * 1e9:g} and {end * 1e9:g} ns, fewer than 3")
    return float(np.mean(samples[inside]))


def errors(time, rail, reference, clock, vdd, window, lookback=LOOKBACK, step=STEP):
    """(settled value, list of (move stop, evaluation start, error in volts))."""
    starts = crossings(time, clock, vdd / 2, "fall")
    samples = np.interp(starts, time, reference)
    settled = settled_value(starts, samples, window)

    found = [move for move in moves(time, rail, lookback, step) if move[0] > window[1]]
    judged = []
    for number, (_, stop) in enumerate(found):
        later = starts[starts >= stop + lookback]
        if later.size == 0:
            continue
        if number + 1 < len(found) and found[number + 1][0] < later[0]:
            continue
        value = float(np.interp(later[0], time, reference))
        judged.append((stop, float(later[0]), value - settled))
    return settled, judged


def parse_window(text):
    try:
        begin, end = (float(part) for part in text.split(":"))
    except ValueError:
        raise MeasureError(f"window {text!r} is not START:STOP in seconds") from None
    if not 0 <= begin < end:
        raise MeasureError(f"window {text!r} is empty")
    return begin, end


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("--reference", required=True)
    parser.add_argument("--rail", required=True)
    parser.add_argument("--clock", required=True)
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--settled", required=True,
                        help="START:STOP in seconds, a window in which the rail stands still")
    parser.add_argument("--expect", type=int, required=True, help="least number of moves judged")
    parser.add_argument("--lookback", type=float, default=LOOKBACK)
    parser.add_argument("--step", type=float, default=STEP,
                        help="least change of the rail in volts that counts as a move")
    args = parser.parse_args(argv)
    try:
        if not args.lookback > 0 or not args.step > 0:
            raise MeasureError("--lookback and --step must be positive")
        window = parse_window(args.settled)
        vdd = supply(args.vdd)
        names, data = read_table(args.file)
        settled, judged = errors(
            data[:, 0], column(names, data, args.rail), column(names, data, args.reference),
            column(names, data, args.clock), vdd, window, args.lookback, args.step)
        if len(judged) < args.expect:
            raise MeasureError(f"{len(judged)} rail moves judged, fewer than {args.expect}")
    except MeasureError as error:
        return fail("measure.reference", error)
    print(f"reference_settled_v = {settled:.6f}")
    for stop, start, error in judged:
        print(f"move ending at {stop * 1e9:.2f} ns: reference {error * 1e3:+.3f} mV "
              f"at {start * 1e9:.2f} ns")
    worst = max(judged, key=lambda item: abs(item[2]))
    print(f"moves_judged = {len(judged)}")
    print(f"reference_error_mv = {abs(worst[2]) * 1e3:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
