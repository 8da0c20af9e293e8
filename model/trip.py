"""Trip-probability curves and the trip window.

For a code k and channel c the rail trips the monitor below its effective threshold

    V_eff = V_tap(k) + V_os(V_k) - e_kick - e_channel(c),

and mismatch and noise spread it with sigma^2 = sigma_os^2 + sigma_tap^2 + sigma_n^2, so

    P(trip | v) = Phi((V_eff - v) / sigma).

The window is the worst over codes and channels of |V_eff - V_prog| + v_min + 3 sigma, where
v_min is the overdrive left undecided at the capture edge.
"""

import math

import numpy as np
from scipy.stats import norm

from model import ModelError


def probability(rail, threshold, sigma):
    """Probability that a rail at rail trips a threshold spread by sigma."""
    if sigma <= 0:
        raise ModelError("the spread of a trip point must be positive")
    return norm.cdf((threshold - np.asarray(rail, dtype=float)) / sigma)


def total_sigma(offset, tap, noise):
    values = (offset, tap, noise)
    if any(value < 0 or not math.isfinite(value) for value in values):
        raise ModelError("a sigma is negative or not finite")
    return math.sqrt(sum(value * value for value in values))


def window(systematic, undecided, sigma):
    """One code and channel's window half-width, in volts."""
    if undecided < 0:
        raise ModelError("an undecided band cannot be negative")
    return abs(systematic) + undecided + 3 * sigma


def worst(cases):
    """The case with the widest window; cases are dicts with a 'window' entry."""
    if not cases:
        raise ModelError("no codes or channels to take a worst from")
    return max(cases, key=lambda case: case["window"])
