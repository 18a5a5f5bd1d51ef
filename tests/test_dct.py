# ------------------------------------------------------------------------------
# test_dct.py  -  settled codes and TH timing from whole-DAC tables
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from kabdwa.dct import edges_in_phase, settled_codes, settled_values
from kabdwa.waveform import CYCLE_S, LSB_V, WaveformError


def write_table(path, time, *columns):
    with open(path, "w") as stream:
        for index, instant in enumerate(time):
            stream.write(" ".join(f"{instant:.12e} {column[index]:.12e}" for column in columns) + "\n")


def dct_run(path, codes, hold, fraction=0.45, gain=1.0):
    """A run that holds each code `hold` cycles; phi2 of cycle k ends at (k + 1) x 500 ns."""
    cycles = hold * len(codes)
    time = np.arange(0, (cycles + 1) * CYCLE_S + 20e-9, 10e-9)
    output = np.zeros_like(time)
    codev = np.zeros_like(time)
    value = 0.0
    for cycle in range(1, cycles + 1):
        code = codes[(cycle - 1) // hold]
        value += fraction * (gain * code * LSB_V - value)
        output[time >= cycle * CYCLE_S + 250e-9] = value
        codev[time >= cycle * CYCLE_S - 200e-9] = code * 1e-3
    write_table(path, time, 0.8 + output / 2, 0.8 - output / 2, codev)


@pytest.mark.parametrize("fraction", [0.45, 0.5, 0.55])
def test_settled_codes_recover_each_code_whatever_the_coefficient(tmp_path, fraction):
    path = tmp_path / "dct.txt"
    dct_run(path, [0, 4095, 63, 64], 6, fraction)
    settled = settled_codes(path)
    assert sorted(settled) == [0, 63, 64, 4095]
    for code, value in settled.items():
        assert value == pytest.approx(code * LSB_V, abs=1e-3 * LSB_V)


def test_settled_codes_keep_a_gain_error(tmp_path):
    path = tmp_path / "dct.txt"
    dct_run(path, [2048, 4095], 6, gain=0.999)
    assert settled_codes(path)[4095] == pytest.approx(0.999 * 4095 * LSB_V, abs=1e-3 * LSB_V)


def test_short_hold_fails(tmp_path):
    path = tmp_path / "dct.txt"
    dct_run(path, [0, 100], 3)
    with pytest.raises(WaveformError, match="held 3 cycles, 4 needed"):
        settled_codes(path)


def test_final_code_needs_three_cycles(tmp_path):
    path = tmp_path / "dct.txt"
    dct_run(path, [2048], 3)
    assert settled_codes(path)[2048] == pytest.approx(2048 * LSB_V, abs=1e-3 * LSB_V)
    dct_run(path, [2048], 2)
    with pytest.raises(WaveformError):
        settled_codes(path)


def test_run_converting_from_cycle_zero(tmp_path):
    path = tmp_path / "dct.txt"
    time = np.arange(0, 3 * CYCLE_S + 20e-9, 10e-9)
    output = np.zeros_like(time)
    value = 0.0
    for cycle in range(3):
        value += 0.45 * (2048 * LSB_V - value)
        output[time >= cycle * CYCLE_S + 250e-9] = value
    write_table(path, time, 0.8 + output / 2, 0.8 - output / 2, np.full_like(time, 2.048))
    assert settled_codes(path, first_cycle=0)[2048] == pytest.approx(2048 * LSB_V, abs=1e-3 * LSB_V)
    with pytest.raises(WaveformError, match="2 whole cycles from cycle 1"):
        settled_codes(path)


def test_code_held_twice_fails(tmp_path):
    path = tmp_path / "dct.txt"
    dct_run(path, [0, 100, 0], 5)
    with pytest.raises(WaveformError, match="held twice"):
        settled_codes(path)


def th_table(path, edge_times):
    time = np.arange(0, 2e-6, 1e-9)
    phase = np.where((time % CYCLE_S) < 250e-9, 1.8, 0.0)
    line = np.zeros_like(time)
    for instant in edge_times:
        line = np.where(time >= instant, 1.8 - line, line)
    write_table(path, time, line, phase)


def test_edges_in_phase_low_are_not_counted(tmp_path):
    path = tmp_path / "th.txt"
    th_table(path, [300.5e-9, 820.5e-9, 1300.5e-9])
    assert edges_in_phase(path, ["th"], "ph1", 1.8) == (0, 3)


def test_edge_in_phase_high_is_counted(tmp_path):
    path = tmp_path / "th.txt"
    th_table(path, [300.5e-9, 1100.5e-9])
    assert edges_in_phase(path, ["th"], "ph1", 1.8) == (1, 2)


# offset run that starts within a few uV of its settled value

def test_nearly_settled_steps_take_the_last_end():
    ends = [1.05829e-3, 1.05834e-3, 1.05939e-3]
    codes = [2048, 2048, 2048]
    with pytest.raises(ValueError, match="geometrically"):
        settled_values(ends, codes, "run")
    settled = settled_values(ends, codes, "run", settled_volts=10e-6)
    assert settled == {2048: ends[-1]}


def test_geometric_steps_above_the_threshold_are_extrapolated():
    ends = [0.3 - 80e-6, 0.3 - 40e-6, 0.3 - 20e-6]
    settled = settled_values(ends, [2048] * 3, "run", settled_volts=10e-6)
    assert settled[2048] == pytest.approx(0.3, abs=1e-12)
