"""Threshold error and mismatch of the resistor string.

A tap k holds V_k = Vref B_k / T, with B_k the resistance below it and T the whole string.
A relative change e_i of resistor i moves it by

    dV_k = Vref R_i e_i (1[i below k] / T - B_k / T^2),

so its one-sigma mismatch is the root sum of squares of those terms with e_i at one sigma.
"""

import numpy as np

from model import ModelError


def programmed(code):
    """The specification's threshold for a code, in volts."""
    return 0.650 + 0.010 * code


def tap_errors(taps):
    """Simulated tap minus programmed threshold for each code, in volts."""
    if len(taps) != 32:
        raise ModelError(f"{len(taps)} tap voltages, not 32")
    return np.array(taps) - np.array([programmed(code) for code in range(32)])


def tap_sigmas(vref, resistances, sigmas, below):
    """One-sigma tap mismatch for each tap, in volts.

    resistances are the nominal values (any common scale), sigmas their relative one-sigma
    changes, and below[k] the number of resistors under tap k.
    """
    resistances = np.asarray(resistances, dtype=float)
    sigmas = np.asarray(sigmas, dtype=float)
    if resistances.shape != sigmas.shape or resistances.size == 0:
        raise ModelError("resistances and their sigmas do not pair up")
    if np.any(resistances <= 0) or np.any(sigmas < 0):
        raise ModelError("a resistance is not positive or a sigma is negative")
    total = resistances.sum()
    result = []
    for count in below:
        if not 0 < count < resistances.size:
            raise ModelError(f"a tap with {count} resistors below it is not inside the string")
        lower = resistances[:count].sum()
        inside = np.arange(resistances.size) < count
        weight = inside / total - lower / total ** 2
        result.append(vref * np.sqrt(np.sum((weight * resistances * sigmas) ** 2)))
    return np.array(result)
