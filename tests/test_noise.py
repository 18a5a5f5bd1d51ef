# ------------------------------------------------------------------------------
# test_noise.py  -  noise estimate arithmetic
# ------------------------------------------------------------------------------

import math

import numpy as np
import pytest

from kabdwa.noise import (
    BOLTZMANN,
    NoiseError,
    capture_count,
    difference_variance,
    filtered_average_variance,
    filtered_variance,
    output_gains,
    reset_charges,
    sampled_average_variance,
    spectrum_variance,
)

CU = 50e-15


def white(level, top=1e10, points=4001):
    frequency = np.geomspace(1.0, top, points)
    return frequency, np.full(points, level)


# ==============================================================================
# Charge to output
# ==============================================================================
def test_ideal_array_halves_and_gives_its_step():
    k_sum, k_bridge, pole = output_gains(CU, CU, CU, 64 / 63 * CU, 0.0, 64 * CU)
    assert pole == pytest.approx(0.5, rel=1e-12)
    assert k_sum == pytest.approx(1 / (128 * CU), rel=1e-12)
    # one MSB unit at 0.3 V: 0.6 V / 4096 x 64 / 2 in one phi2, per side
    assert CU * 0.3 * k_sum == pytest.approx(0.3 / 128, rel=1e-12)
    # a bridge charge reaches the summing node through Cs over the bridge
    assert k_bridge == pytest.approx(k_sum * (64 / 63) / (64 + 64 / 63), rel=1e-12)


def test_a_larger_cf_holds_more_of_the_last_output():
    small = output_gains(CU, CU, CU, CU, 0.0, 32 * CU)[2]
    large = output_gains(CU, CU, CU, CU, 0.0, 96 * CU)[2]
    assert small < 0.5 < large


def test_bad_capacitance_is_refused():
    with pytest.raises(NoiseError):
        output_gains(0.0, CU, CU, CU, 0.0, CU)
    with pytest.raises(NoiseError):
        output_gains(CU, CU, -CU, CU, 0.0, CU)


def test_reset_charge_is_kt_times_the_node():
    top, bridge = reset_charges(CU, 2 * CU, CU, CU, 0.0, 0.0, 26.85)
    assert top == pytest.approx(BOLTZMANN * 300.0 * 65 * CU, rel=1e-9)
    assert bridge == pytest.approx(BOLTZMANN * 300.0 * 128 * CU, rel=1e-9)


# ==============================================================================
# Filter and averages
# ==============================================================================
def test_filter_without_memory_averages_as_white():
    assert filtered_variance(2.0, 0.0) == 2.0
    assert filtered_average_variance(2.0, 0.0, 64) == pytest.approx(2.0 / 64)


def test_filter_pole_raises_the_sample_and_the_average():
    assert filtered_variance(1.0, 0.5) == pytest.approx(4 / 3)
    # for large N the mean passes the step's variance at the DC gain 1 / (1 - a)
    assert filtered_average_variance(1.0, 0.5, 4096) == pytest.approx(4 / 4096, rel=2e-3)
    with pytest.raises(NoiseError):
        filtered_variance(1.0, 1.0)


def test_white_spectrum_power():
    frequency, density = white(10e-9, top=1e8)
    assert spectrum_variance(frequency, density) == pytest.approx(1e-16 * (1e8 - 1), rel=1e-6)


def test_wideband_white_noise_averages_by_the_count():
    frequency, density = white(10e-9)
    single = spectrum_variance(frequency, density)
    assert sampled_average_variance(frequency, density, 1) == pytest.approx(single, rel=1e-3)
    assert sampled_average_variance(frequency, density, 64) == pytest.approx(single / 64, rel=2e-2)


def test_slow_noise_is_not_averaged_but_cancels_in_a_difference():
    frequency = np.geomspace(1.0, 1e10, 4001)
    density = np.where(frequency < 1e3, 1e-6, 1e-15)
    slow = spectrum_variance(frequency, density)
    assert sampled_average_variance(frequency, density, 64) == pytest.approx(slow, rel=2e-2)
    assert difference_variance(frequency, density) < 1e-3 * slow


def test_wideband_difference_doubles():
    frequency, density = white(10e-9)
    assert difference_variance(frequency, density) == pytest.approx(2 * spectrum_variance(frequency, density), rel=2e-2)


def test_garbled_spectrum_is_refused():
    with pytest.raises(NoiseError):
        spectrum_variance([1.0, 1.0, 2.0], [1e-9, 1e-9, 1e-9])
    with pytest.raises(NoiseError):
        spectrum_variance([1.0, 2.0], [1e-9, float("nan")])
    with pytest.raises(NoiseError):
        sampled_average_variance([1.0, 2.0], [1e-9], 64)


# ==============================================================================
# Capture count
# ==============================================================================
def test_capture_count_for_a_known_case():
    # 3 sigma of the mean within 0.1 % of 2.34 mV: (3 x 100 uV / 2.34 uV)^2
    assert capture_count(100e-6, 2.34e-3) == math.ceil((300 / 2.34) ** 2)
    assert capture_count(200e-6, 2.34e-3) > 3.9 * capture_count(100e-6, 2.34e-3)
    with pytest.raises(NoiseError):
        capture_count(0.0, 2.34e-3)
