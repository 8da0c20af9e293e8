"""Input-referred noise of the clocked preamplifiers, an estimate from .noise.

ngspice has no periodic noise analysis, so PA1 and PA2 are held at their evaluation bias and
the differential noise of the current that PA2 integrates is read across noiseless resistors.
Integrating for a time T weights a density S(f) by sinc^2(pi f T), so the noise at the latch
input, referred back through the low-frequency gain G, is

    sigma_n = sqrt( integral S(f) sinc^2(pi f T) df ) / G.
"""

import math

import numpy as np

from model import ModelError

BOLTZMANN = 1.380649e-23


def integrated(frequency, density, integration_time):
    """Root of the sinc-weighted integral of a one-sided density given in V/sqrt(Hz)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.size != density.size:
        raise ModelError("a noise spectrum needs two or more matching points")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise ModelError("noise frequencies must rise from above zero")
    if integration_time <= 0:
        raise ModelError("the integration time must be positive")
    weight = np.sinc(frequency * integration_time) ** 2
    power = density ** 2 * weight
    return math.sqrt(float(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def input_sigma(frequency, density, gain, integration_time):
    """Input-referred noise sigma in volts."""
    if gain <= 0:
        raise ModelError("the gain to the integrated output must be positive")
    return integrated(frequency, density, integration_time) / gain


def thermal_density(resistance, temperature_c):
    """sqrt(4 k T R), the thermal noise density of a resistor in V/sqrt(Hz)."""
    return math.sqrt(4 * BOLTZMANN * (temperature_c + 273.15) * resistance)


def resistor_makes_noise(density, resistance, temperature_c, tolerance=0.2):
    """True when a resistor's simulated density is within tolerance of its thermal noise."""
    expected = thermal_density(resistance, temperature_c)
    return abs(density / expected - 1) <= tolerance
