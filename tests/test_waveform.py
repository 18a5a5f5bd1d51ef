# ------------------------------------------------------------------------------
# test_waveform.py  -  wrdata reading and phase-end sampling
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from kabdwa.waveform import WaveformError, phase_ends, raw_last_point, read_wrdata


def write_table(path, time, *columns):
    with open(path, "w") as stream:
        for index, instant in enumerate(time):
            stream.write(" ".join(f"{instant:.9e} {column[index]:.9e}" for column in columns) + "\n")


def test_read_and_sample_a_known_ramp(tmp_path):
    time = np.linspace(0, 2e-6, 201)
    path = tmp_path / "ramp.txt"
    write_table(path, time, 1e6 * time, -2e6 * time)
    read_time, columns = read_wrdata(path, ["a", "b"])
    instants, values = phase_ends(read_time, columns["b"], 0, 2)
    assert instants == pytest.approx([497e-9, 997e-9, 1497e-9])
    assert values == pytest.approx([-0.994, -1.994, -2.994], abs=1e-9)


@pytest.mark.parametrize("text, message", [
    ("0 1 0 2\n1e-9 1 1e-9\n", "line 2"),
    ("0 1 0 2\n1e-9 x 1e-9 2\n", "line 2"),
    ("0 1 0 nan\n1e-9 1 1e-9 2\n", "line 1"),
    ("0 1 0 2\n", "fewer than two"),
    ("1e-9 1 1e-9 2\n0 1 0 2\n", "does not increase"),
])
def test_garbled_tables_fail(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        read_wrdata(path, ["a", "b"])


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        read_wrdata(tmp_path / "none.txt", ["a"])


def test_samples_outside_the_run_fail():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(WaveformError, match="outside"):
        phase_ends(time, time, 0, 3)


RAW = """Title: standby
Date: today
Plotname: Transient Analysis
Flags: real
No. Variables: 3
No. Points: 2
Variables:
	0	time	time
	1	v(a)	voltage
	2	i(vdd)	current
Values:
 0	1.0e-05
	1.8
	-1e-9

 1	2.0e-05
	0.01
	-2e-9
"""


def test_raw_last_point(tmp_path):
    path = tmp_path / "run.raw"
    path.write_text(RAW)
    assert raw_last_point(path) == {"time": 2e-5, "v(a)": 0.01, "i(vdd)": -2e-9}


@pytest.mark.parametrize("text, message", [
    (RAW[:-6], "ends inside a point"),
    (RAW.replace("0.01", "x"), "garbled"),
    (RAW.replace("Variables:\n", ""), "not an ASCII raw file"),
])
def test_bad_raw_files_fail(tmp_path, text, message):
    path = tmp_path / "run.raw"
    path.write_text(text)
    with pytest.raises(WaveformError, match=message):
        raw_last_point(path)
