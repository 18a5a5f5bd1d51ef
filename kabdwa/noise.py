# ------------------------------------------------------------------------------
# noise.py  -  noise of one sample and of averages
# ------------------------------------------------------------------------------
"""Noise of the DAC's output samples, estimated from a .noise spectrum and kT/C.

ngspice has no periodic noise analysis, so the clocked circuit is taken in
two parts. The kT/C charges that the phi1 resets leave on the top and bridge
nodes (and, in test mode, on Cf) reach the output through the charge
equations of the phi2 network and through the DCT filter. The OTA's noise is
the continuous-time spectrum of the held phi2 network, sampled once a cycle.
"""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
CYCLE_S = 500e-9


class NoiseError(ValueError):
    """Capacitances or a spectrum from which no estimate can be made."""


def kelvin(celsius):
    return celsius + 273.15


# ==============================================================================
# Charge to output in phi2
# ==============================================================================
def output_gains(c_msb, c_lsb, c_term, c_s, c_p, c_f):
    """Output volts of one side a coulomb on the summing and bridge nodes, and
    the DCT filter's pole, with the summing node held by the OTA.

    The bridge is isolated in phi2 with the LSB sub-array and the terminating
    unit to OUT, Cs to the summing node and Cp to ground; the MSB units and
    Cf join the summing node to OUT.
    """
    for name, value in (("c_msb", c_msb), ("c_lsb", c_lsb), ("c_s", c_s), ("c_f", c_f)):
        if not value > 0:
            raise NoiseError(f"{name} must be positive, {value!r} given")
    if c_term < 0 or c_p < 0:
        raise NoiseError("c_term and c_p must not be negative")
    to_out = 63 * c_lsb + c_term
    bridge = to_out + c_s + c_p
    divider = 63 * c_msb + c_f + c_s * to_out / bridge
    k_sum = 1.0 / divider
    k_bridge = (c_s / bridge) / divider
    return k_sum, k_bridge, c_f * k_sum


def reset_charges(c_msb, c_lsb, c_term, c_s, c_p, c_top, celsius):
    """Variances of the charge that the phi1 resets leave on the top and
    bridge nodes of one side, kT times each node's capacitance."""
    kt = BOLTZMANN * kelvin(celsius)
    top = 63 * c_msb + c_s + c_top
    bridge = 63 * c_lsb + c_term + c_s + c_p
    return kt * top, kt * bridge


# ==============================================================================
# Averages
# ==============================================================================
def filtered_variance(step_variance, pole):
    """Variance of e(n) = pole e(n-1) + w(n) for white w."""
    if not 0 <= pole < 1:
        raise NoiseError(f"the filter's pole must lie in [0, 1), {pole!r} given")
    return step_variance / (1 - pole * pole)


def filtered_average_variance(step_variance, pole, samples):
    """Variance of the mean of samples consecutive outputs of that filter."""
    if samples < 1:
        raise NoiseError("an average needs at least one sample")
    variance = filtered_variance(step_variance, pole)
    lags = np.arange(1, samples)
    total = samples + 2 * np.sum((samples - lags) * pole ** lags)
    return variance * total / samples ** 2


def checked_spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise NoiseError("a spectrum needs at least two points and one density a frequency")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError("frequencies must be positive and rise")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise NoiseError("densities must be finite and not negative")
    return frequency, density


def spectrum_variance(frequency, density):
    """Power of a one-sided density in V/sqrt(Hz), by the trapezoidal rule."""
    frequency, density = checked_spectrum(frequency, density)
    return float(np.trapezoid(density ** 2, frequency))


def sampled_variance(frequency, density, gain, mean_gain, period=CYCLE_S, resolution=1.0 / CYCLE_S):
    """Variance of a weighted sum of readings, one a period, of a stationary
    noise with that one-sided density.

    gain(f) is the sum's power gain, periodic in the sampling rate. Up to
    eight times the sampling rate the grid resolves features of width
    resolution; above, every band folds with the gain's mean over a period.
    """
    frequency, density = checked_spectrum(frequency, density)
    split = min(frequency[-1], 8.0 / period)
    grid = np.unique(np.concatenate([
        np.geomspace(frequency[0], frequency[-1], 20000),
        np.arange(frequency[0], split, resolution / 32)]))
    level = np.exp(np.interp(np.log(grid), np.log(frequency), 2 * np.log(np.maximum(density, 1e-300))))
    power = np.where(grid < split, gain(grid), mean_gain)
    return float(np.trapezoid(level * power, grid))


def sampled_average_variance(frequency, density, samples, period=CYCLE_S):
    """Variance of the mean of samples consecutive readings; the mean passes
    |sin(N pi f T) / (N sin(pi f T))|^2."""
    if samples < 1:
        raise NoiseError("an average needs at least one sample")

    def gain(f):
        angle = math.pi * f * period
        denominator = samples * np.sin(angle)
        exact = np.abs(denominator) > 1e-9
        power = np.ones_like(f)
        power[exact] = (np.sin(samples * angle[exact]) / denominator[exact]) ** 2
        return power

    return sampled_variance(frequency, density, gain, 1.0 / samples, period, 1.0 / (samples * period))


def difference_variance(frequency, density, period=CYCLE_S):
    """Variance of the difference of two consecutive readings, which passes
    4 sin^2(pi f T) and so rejects the low-frequency noise."""
    return sampled_variance(frequency, density, lambda f: 4 * np.sin(math.pi * f * period) ** 2, 2.0, period)


# ==============================================================================
# Test-mode capture count
# ==============================================================================
def capture_count(pair_sigma, unit_step, error=1e-3, sigmas=3.0):
    """Pairs of interleaved captures (the unit, then the baseline) so that the
    unit's error, read as the mean difference over its step less 1, is
    within error at sigmas. The pairs are taken as independent."""
    if not pair_sigma > 0 or not unit_step > 0:
        raise NoiseError("the pair's noise and the unit's step must be positive")
    return int(math.ceil((sigmas * pair_sigma / (error * unit_step)) ** 2))
