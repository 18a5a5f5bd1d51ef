# ------------------------------------------------------------------------------
# test_testmode_bench.py  -  testmode bench output and the mismatch figure
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from kabdwa.testmode import (
    element_errors,
    printed_injection,
    recovery_error,
    recovery_error_against,
    unit_name,
    write_capture,
)
from kabdwa.waveform import CYCLE_S
from tools.make_cases import NAMED_ERRORS, unit_volts

CYCLES = 135


def bench_steps():
    """UNITV step of every cycle as the testmode deck sets it."""
    steps = [64] * 7
    steps += [side * 64 + unit + 1 for side in (0, 1) for unit in range(64)]
    return steps


def write_wrdata(path, steps, volts):
    """wrdata table that holds each cycle's marker and output for the whole cycle.

    It ends 20 ns into the next cycle, as the deck's run does.
    """
    rows = []
    points = [(cycle, offset) for cycle in range(len(steps)) for offset in (10e-9, 100e-9, 400e-9, 499e-9)]
    points.append((len(steps), 20e-9))
    for cycle, offset in points:
        step = steps[min(cycle, len(steps) - 1)]
        value = volts[min(cycle, len(steps) - 1)]
        time = cycle * CYCLE_S + offset
        rows.append(f"{time:.12e} {value / 2:.12e} {time:.12e} {-value / 2:.12e} {time:.12e} {step * 1e-3:.12e}")
    path.write_text("\n".join(rows) + "\n")


# ------------------------------------------------------------------------------
# Capture from the bench's table
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("step, unit", [(64, "base"), (1, "p0"), (63, "p62"), (65, "n0"), (127, "n62"), (128, "base")])
def test_unit_names(step, unit):
    assert unit_name(step) == unit


@pytest.mark.parametrize("step", [0, 129])
def test_unit_name_refuses_stray_steps(step):
    with pytest.raises(ValueError):
        unit_name(step)


def test_capture_from_bench_table_recovers_injection(tmp_path):
    steps = bench_steps()
    assert len(steps) == CYCLES
    volts = unit_volts(NAMED_ERRORS)
    outputs = [volts[unit_name(step)] for step in steps]
    write_wrdata(tmp_path / "capture.txt", steps, outputs)
    rows = write_capture(tmp_path / "capture.txt", tmp_path / "capture.csv")
    assert rows == CYCLES - 6
    errors = element_errors(tmp_path / "capture.csv")
    assert recovery_error(errors, NAMED_ERRORS) < 0.01


def test_capture_refuses_stray_marker(tmp_path):
    steps = bench_steps()
    steps[40] = 200
    write_wrdata(tmp_path / "capture.txt", steps, [1e-3] * len(steps))
    with pytest.raises(ValueError):
        write_capture(tmp_path / "capture.txt", tmp_path / "capture.csv")


# ------------------------------------------------------------------------------
# Printed injection
# ------------------------------------------------------------------------------

LOG = """Note: run
capacitor xmsbp.xc3 5.3045E-14 5.33102E-14
capacitor xmsbp.xc40 5.3045E-14 5.33102E-14
capacitor xmsbn.xc22 5.3045E-14 5.33102E-14
capacitor xmsbn.xc61 5.3045E-14 5.33102E-14
capacitor xmsbp.xc17 5.3045E-14 5.27798E-14
capacitor xmsbp.xc58 5.3045E-14 5.27798E-14
capacitor xmsbn.xc6 5.3045E-14 5.27798E-14
capacitor xmsbn.xc35 5.3045E-14 5.27798E-14
"""


def test_printed_injection_reads_each_unit_against_itself():
    injected = printed_injection(LOG)
    assert set(injected) == set(NAMED_ERRORS)
    for unit, percent in NAMED_ERRORS.items():
        assert injected[unit] == pytest.approx(percent, abs=1e-3)


def test_printed_injection_refuses_missing_unit():
    with pytest.raises(ValueError):
        printed_injection(LOG.replace("capacitor xmsbn.xc35", "capacitor lost"))


def test_printed_injection_refuses_garbled_value():
    with pytest.raises(ValueError):
        printed_injection(LOG.replace("5.27798E-14\n", "5.2779.8E-14\n", 1))


# ------------------------------------------------------------------------------
# Own errors taken out
# ------------------------------------------------------------------------------

def test_own_errors_are_taken_out():
    rng = np.random.default_rng(3)
    own = tuple(rng.normal(0, 0.002, 63) for _ in range(2))
    own = tuple(side - side.mean() for side in own)
    weights = {"p": np.ones(63), "n": np.ones(63)}
    for unit, percent in NAMED_ERRORS.items():
        weights[unit[0]][int(unit[1:])] += percent / 100
    injected = tuple(
        (1 + own_side) * weights[side] / ((1 + own_side) * weights[side]).mean() - 1
        for side, own_side in zip("pn", own)
    )
    assert recovery_error(injected, NAMED_ERRORS) > 0.3
    assert recovery_error_against(injected, own, NAMED_ERRORS) < 0.01


def test_own_errors_of_the_wrong_seed_are_caught():
    rng = np.random.default_rng(4)
    own = tuple(rng.normal(0, 0.002, 63) for _ in range(2))
    other = tuple(rng.normal(0, 0.002, 63) for _ in range(2))
    assert recovery_error_against(own, other, {}) > 0.1


# ------------------------------------------------------------------------------
# Decks of the mismatch bench
# ------------------------------------------------------------------------------

def test_mismatch_decks_differ_only_in_the_injection(monkeypatch):
    import importlib.util
    from pathlib import Path

    path = Path(__file__).resolve().parent.parent / "benches" / "testmode_mismatch.py"
    spec = importlib.util.spec_from_file_location("testmode_mismatch", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")

    injected = module.deck_text(module.SIZE_LINE).split("\n")
    reference = module.deck_text("let size = 0").split("\n")
    assert injected[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    differing = [(a, b) for a, b in zip(injected, reference) if a != b]
    assert differing == [(module.SIZE_LINE, "let size = 0")]
