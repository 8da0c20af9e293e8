"""Latency against overdrive.

A regenerative latch resolves an input v in t(v) = t0 - tau ln(v / 1 V), so the fit is a line
in ln(v). The overdrive left undecided at a time budget t_b is v_min = exp((t0 - t_b) / tau).
"""

import math

import numpy as np

from model import ModelError
from model.kickback import falling_edges


def rising_after(time, values, level, start):
    """First instant after start at which values rise through level."""
    mask = time > start
    index = np.nonzero(mask[1:] & (values[:-1] <= level) & (values[1:] > level))[0]
    if index.size == 0:
        raise ModelError(f"no rise through {level:.3g} after {start:.4g} s")
    i = index[0]
    fraction = (level - values[i]) / (values[i + 1] - values[i])
    return float(time[i] + fraction * (time[i + 1] - time[i]))


def latencies(time, clock, trip, level, steps):
    """For each step instant, the first falling clock edge after it to the rise of trip."""
    edges = falling_edges(time, clock, level)
    result = []
    for step in steps:
        later = edges[edges > step]
        if later.size == 0:
            raise ModelError(f"no evaluation after the step at {step:.4g} s")
        rise = rising_after(time, trip, level, later[0])
        if later.size > 1 and rise > later[1]:
            raise ModelError(f"the step at {step:.4g} s was not decided in its own evaluation")
        result.append(rise - later[0])
    return result


def fit(overdrives, times):
    """t0 and tau of t = t0 - tau ln(v)."""
    overdrives = np.asarray(overdrives, dtype=float)
    times = np.asarray(times, dtype=float)
    if overdrives.size < 2 or overdrives.size != times.size:
        raise ModelError("a latency fit needs two or more overdrives")
    if np.any(overdrives <= 0):
        raise ModelError("overdrives must be positive")
    slope, intercept = np.polyfit(np.log(overdrives), times, 1)
    tau = -float(slope)
    if tau <= 0:
        raise ModelError("latency does not fall with overdrive")
    return float(intercept), tau


def at(t0, tau, overdrive):
    return t0 - tau * math.log(overdrive)


def undecided(t0, tau, budget):
    """Overdrive whose latency reaches the budget."""
    return math.exp((t0 - budget) / tau)
