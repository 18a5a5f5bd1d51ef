# ------------------------------------------------------------------------------
# test_testmode.py  -  element error extraction and recovery
# ------------------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kabdwa.capture import read_capture
from kabdwa.testmode import element_errors, main, recovery_error
from tools.make_cases import NAMED_ERRORS

TOLERANCE_PCT = 0.01
NOISY_TOLERANCE_PCT = 0.1
ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def errors(cases):
    return element_errors(cases / "named_errors.csv")


# ------------------------------------------------------------------------------
# Named errors
# ------------------------------------------------------------------------------

def test_named_errors_are_recovered(errors):
    assert recovery_error(errors, NAMED_ERRORS) < TOLERANCE_PCT


def test_named_errors_land_on_their_units(errors):
    sides = dict(zip("pn", errors))
    for unit, percent in NAMED_ERRORS.items():
        assert sides[unit[0]][int(unit[1:])] * 100 == pytest.approx(percent, abs=TOLERANCE_PCT)


def test_nominal_capture_reads_no_error(cases):
    assert recovery_error(element_errors(cases / "nominal.csv"), {}) < 1e-6


# ------------------------------------------------------------------------------
# Slips the tolerance must catch
# ------------------------------------------------------------------------------

def test_factor_of_two_is_caught(errors):
    doubled = tuple(2 * side for side in errors)
    assert recovery_error(doubled, NAMED_ERRORS) == pytest.approx(0.5, abs=1e-3)


def test_swapped_sides_are_caught(errors):
    p, n = errors
    assert recovery_error((n, p), NAMED_ERRORS) == pytest.approx(0.5, abs=1e-3)


def test_swapped_sign_is_caught(errors):
    flipped = tuple(-side for side in errors)
    assert recovery_error(flipped, NAMED_ERRORS) == pytest.approx(1.0, abs=1e-3)


def test_index_off_by_one_is_caught(errors):
    shifted = tuple(np.roll(side, 1) for side in errors)
    assert recovery_error(shifted, NAMED_ERRORS) == pytest.approx(0.5, abs=1e-3)


def test_both_sides_read_together_are_caught(errors):
    # Reading Cp_i + Cn_i in one capture halves a single-side error.
    p, n = errors
    summed = (p + n) / 2
    assert recovery_error((summed, summed), NAMED_ERRORS) == pytest.approx(0.25, abs=1e-3)


def test_one_mean_for_both_sides_is_caught(cases):
    capture = read_capture(cases / "named_errors.csv")
    readings = np.array([[capture.reading(f"{side}{index}") for index in range(63)] for side in "pn"])
    pooled = readings / readings.mean() - 1
    assert recovery_error(tuple(pooled), NAMED_ERRORS) > 10 * TOLERANCE_PCT


# ------------------------------------------------------------------------------
# Recovery error
# ------------------------------------------------------------------------------

def test_injection_is_referred_to_its_side_mean():
    weights = np.ones(63)
    weights[5] += 0.005
    referred = weights / weights.mean() - 1
    assert recovery_error((referred, np.zeros(63)), {"p5": 0.5}) < 1e-9
    assert recovery_error((weights - 1, np.zeros(63)), {"p5": 0.5}) > 1e-3


@pytest.mark.parametrize("first, last", [(0.3, 0.1), (0.1, 0.3)])
def test_recovery_error_takes_largest_difference(first, last):
    p = np.zeros(63)
    n = np.zeros(63)
    p[0] = first / 100
    n[62] = -last / 100
    assert recovery_error((p, n), {}) == pytest.approx(0.3)


# ------------------------------------------------------------------------------
# Noise and averaging
# ------------------------------------------------------------------------------

def test_averaged_noisy_capture_recovers(noisy_errors):
    # 4000 rows give 0.1 % at 3 sigma for one unit, but the worst of 126 units
    # passes 0.1 % for about one seed in four. A new seed may fail here.
    assert recovery_error(noisy_errors(4000), NAMED_ERRORS) < NOISY_TOLERANCE_PCT


def test_single_noisy_capture_does_not_recover(noisy_errors):
    assert recovery_error(noisy_errors(1), NAMED_ERRORS) > NOISY_TOLERANCE_PCT


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_prints_every_unit(cases):
    result = subprocess.run(
        [sys.executable, "-m", "kabdwa.testmode", str(cases / "named_errors.csv")],
        cwd=ROOT, capture_output=True, text=True, check=True,
    )
    lines = result.stdout.splitlines()
    assert len(lines) == 126
    assert "p3 = +0.5000 %" in lines
    assert "n6 = -0.5000 %" in lines


def test_command_prints_recovery_figure(cases, capsys):
    injected = ",".join(f"{unit}={percent:+}" for unit, percent in NAMED_ERRORS.items())
    assert main([str(cases / "named_errors.csv"), "--injected", injected]) == 0
    last = capsys.readouterr().out.splitlines()[-1]
    assert last.startswith("error_pct = ")
    assert float(last.split("=")[1]) < TOLERANCE_PCT


def test_command_refuses_bad_capture(cases, capsys):
    assert main([str(cases / "bad_count.csv")]) != 0
    assert "bad_count.csv, line 129:" in capsys.readouterr().err
