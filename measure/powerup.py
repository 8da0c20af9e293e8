"""Current that vref feeds into the monitor while vdd is still at 0 V.

The figure is the mean current drawn from vref over the last --window before vdd
starts to rise, less its mean over the last --window of the record, once vdd is
up and the hold cap has settled. The string draws the same current in both, so
the difference is what the tap junctions of the tree pass into the n-wells.
"""

import argparse
import sys

import numpy as np

from measure import MeasureError, column, fail, read_table, supply

START = 0.01


def mean_between(time, values, begin, end):
    """Time average of values from begin to end, which must lie inside the record."""
    if begin < time[0] or end > time[-1] or not end > begin:
        raise MeasureError(f"window {begin * 1e9:.1f} to {end * 1e9:.1f} ns lies outside the record")
    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    samples = np.interp(points, time, values)
    return np.trapezoid(samples, points) / (end - begin)


def well_current(time, vdd_wave, vref_wave, current, vdd, vref, window):
    """Extra current drawn from vref with vdd at 0 V, in amperes, or None when
    vref does not reach its final value a whole window before vdd starts to rise."""
    rising = np.nonzero(vdd_wave > START * vdd)[0]
    if rising.size == 0:
        raise MeasureError("vdd never rises")
    if rising[0] == 0:
        raise MeasureError("vdd is already up at the start of the record")
    # last sample before vdd passes 1% of its final value
    vdd_start = time[rising[0] - 1]
    off = np.nonzero(np.abs(vref_wave - vref) > START * vref)[0]
    if off.size and off[-1] + 1 >= len(time):
        raise MeasureError("vref is not up by the end of the record")
    vref_up = time[off[-1] + 1] if off.size else time[0]
    if vref_up > vdd_start - window:
        return None
    if abs(vdd_wave[-1] - vdd) > START * vdd:
        raise MeasureError(f"vdd ends at {vdd_wave[-1]:.3f} V, not at {vdd:g} V")
    # the source's current is positive into its positive terminal, so a load draws negative
    unpowered = -mean_between(time, current, vdd_start - window, vdd_start)
    powered = -mean_between(time, current, time[-1] - window, time[-1])
    return unpowered - powered, unpowered, powered


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("file")
    parser.add_argument("--supply", required=True, help="the vdd column")
    parser.add_argument("--reference", required=True, help="the vref column")
    parser.add_argument("--current", required=True, help="the vref source's current column")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--vref", type=float, required=True)
    parser.add_argument("--window", type=float, default=100e-9)
    parser.add_argument("--lead", required=True, help="column holding the time by which vref "
                        "leads vdd; where it is above zero the figure must be measured")
    args = parser.parse_args(argv)
    if not args.window > 0:
        parser.error("--window must be positive")
    try:
        names, data = read_table(args.file)
        time = data[:, 0]
        lead = float(column(names, data, args.lead)[0])
        result = well_current(time, column(names, data, args.supply),
                              column(names, data, args.reference),
                              column(names, data, args.current),
                              supply(args.vdd), supply(args.vref), args.window)
        if result is None and lead > 0:
            raise MeasureError(f"vref leads vdd by {lead * 1e9:g} ns but is not up "
                               f"{args.window * 1e9:g} ns before vdd rises")
    except MeasureError as error:
        return fail("measure.powerup", error)
    if result is None:
        print("vref rises with vdd, so no current into the n-wells is measured")
        return 0
    extra, unpowered, powered = result
    print(f"vref_current_unpowered_ua = {unpowered * 1e6:.4f}")
    print(f"vref_current_powered_ua = {powered * 1e6:.4f}")
    print(f"vref_well_current_ua = {extra * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
