"""Kickback on the sense node and the error it leaves at the decision.

The replica path makes both comparator inputs see the same impedance at 1 kOhm, so common
kicks cancel. What is left is the differential input error averaged over the window in which
PA2 integrates,

    e = mean over evaluations of < v_sense - v_sense,before > - < v_ref - V_tap >,

which moves the trip point by -e. The sense node is taken against its own value just before
the evaluation, because its steady drop through the mux is the channel term of the model;
ref is taken against the tap, because charge left on the hold cap is an error of its own. Both it and the peak kick are followed against the source
impedance by a straight line through the runs.
"""

import numpy as np

from model import ModelError


def falling_edges(time, clock, level):
    """Instants at which clock falls through level, interpolated."""
    above = clock > level
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    if index.size == 0:
        raise ModelError("the clock never falls")
    fraction = (clock[index] - level) / (clock[index] - clock[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def peak(time, sense, rail, start):
    """Largest |sense - rail| at or after start, in volts."""
    mask = time >= start
    if np.count_nonzero(mask) < 2:
        raise ModelError("no samples after the start of the kickback window")
    return float(np.max(np.abs(sense[mask] - rail[mask])))


def decision_error(time, sense, ref, clock, tap, level, delay, window, start, before=0.3e-9):
    """Mean differential input error over the integration window of each evaluation.

    The window opens delay after the clock falls through level (the clock path to the
    comparator) and lasts window; the sense node's reference is its mean over before ahead of
    the window.
    """
    if window <= 0 or before <= 0 or delay < 0:
        raise ModelError("the integration window, its lead and the clock delay must be positive")
    errors = []
    for edge in falling_edges(time, clock, level):
        opening = edge + delay
        if opening - before < start or opening + window > time[-1]:
            continue
        grid = np.linspace(opening, opening + window, 41)
        lead = np.linspace(opening - before, opening, 21)[:-1]
        sense_step = np.mean(np.interp(grid, time, sense)) - np.mean(np.interp(lead, time, sense))
        ref_shift = np.mean(np.interp(grid, time, ref)) - tap
        errors.append(float(sense_step - ref_shift))
    if not errors:
        raise ModelError("no whole evaluation after the start of the kickback window")
    return float(np.mean(errors))


def line(impedances, values):
    """Slope and intercept of value against source impedance."""
    impedances = np.asarray(impedances, dtype=float)
    values = np.asarray(values, dtype=float)
    if impedances.size < 2 or impedances.size != values.size:
        raise ModelError("a line against impedance needs two or more runs")
    if np.unique(impedances).size != impedances.size:
        raise ModelError("two runs share a source impedance")
    slope, intercept = np.polyfit(impedances, values, 1)
    return float(slope), float(intercept)
