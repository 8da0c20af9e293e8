"""Comparator offset as a deterministic sum over its devices.

Each device i moves the input offset by S_i for one sigma of its own mismatch (threshold, or
current factor with width and length folded in), sigma_i = A / sqrt(W L) from the kit. The
draws are independent, so

    sigma_offset = sqrt(sum_i S_i^2).
"""

import math

import numpy as np

from model import ModelError


def sigma(contributions):
    """Offset sigma in volts from per-device offsets at one sigma each."""
    values = [item["offset_per_sigma"] for item in contributions]
    if not values:
        raise ModelError("no device contributions to sum")
    if not all(math.isfinite(value) for value in values):
        raise ModelError("a device contribution is not finite")
    return math.sqrt(sum(value * value for value in values))


def largest(contributions, count=5):
    """The contributions that dominate, largest first."""
    return sorted(contributions, key=lambda item: -abs(item["offset_per_sigma"]))[:count]


def along(points, values, at):
    """A quantity known at three or more common modes, taken at other common modes by the
    parabola (or line, for two) through them."""
    points = np.asarray(points, dtype=float)
    values = np.asarray(values, dtype=float)
    if points.size != values.size or points.size < 2:
        raise ModelError("a quantity needs two or more common modes to follow the threshold")
    if np.unique(points).size != points.size:
        raise ModelError("two common modes are the same")
    order = min(2, points.size - 1)
    coefficients = np.polyfit(points, values, order)
    return np.polyval(coefficients, np.asarray(at, dtype=float))
