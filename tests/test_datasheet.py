# ------------------------------------------------------------------------------
# test_datasheet.py  -  datasheet tables and their inputs
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from datasheet import DatasheetError, limit_text, read_commit, read_noise, read_values, spread  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(path, text):
    path.write_text(text)
    return path


def test_spread_gives_min_typ_max_in_either_order():
    assert spread({"tt": [0.2], "ss_cold": [0.1], "ff_hot": [0.3]}) == "0.1 / 0.2 / 0.3"
    assert spread({"tt": [0.2], "ss_cold": [0.3], "ff_hot": [0.1]}) == "0.1 / 0.2 / 0.3"
    assert spread({"tt": [1.26]}) == "1.26"
    assert spread({}) == "-"


def test_spread_of_a_three_sigma_range():
    ranges = {"tt": [-6.9, 7.2], "ss_cold": [-7.0, 7.3], "ff_hot": [-6.8, 7.1]}
    assert spread(ranges) == "-7.00 / -6.90 to 7.20 / 7.30"


def test_limit_text():
    assert limit_text({"max": 0.5, "unit": "LSB"}) == "at most 0.5 LSB"
    assert limit_text({"min": 60.0, "unit": "deg"}) == "at least 60.00 deg"
    assert limit_text({"min": -15.0, "max": 15.0, "unit": "mV"}) == "-15.00 to 15.00 mV"


def test_values_by_row_and_corner(tmp_path):
    path = write(tmp_path / "values.csv", HEADER + "settle,tt,0.05,LSB,schematic\n"
                 'offset,"tt, 3sigma of 30 samples",-6.9,mV,schematic\n'
                 'offset,"tt, 3sigma of 30 samples",7.2,mV,schematic\n')
    values = read_values(path)
    assert values["settle"] == {"tt": [0.05]}
    assert values["offset"] == {"tt": [-6.9, 7.2]}


def test_garbled_or_missing_values_are_refused(tmp_path):
    with pytest.raises(DatasheetError):
        read_values(tmp_path / "none.csv")
    with pytest.raises(DatasheetError):
        read_values(write(tmp_path / "a.csv", HEADER + "settle,tt,fast,LSB,schematic\n"))
    with pytest.raises(DatasheetError):
        read_values(write(tmp_path / "b.csv", "row,value\nsettle,0.05\n"))


def test_commit_and_noise_files(tmp_path):
    assert read_commit(write(tmp_path / "commit.txt", "0123456789abcdef0123456789abcdef01234567\n")) == "0123456"
    with pytest.raises(DatasheetError):
        read_commit(write(tmp_path / "empty.txt", "\n"))
    noise = write(tmp_path / "noise.csv", "# Generated at commit abc1234. Do not edit.\n"
                  "figure,tt,ss_cold,ff_hot\nsample_uv,147,132,167\n")
    commit, table = read_noise(noise)
    assert commit == "abc1234"
    assert table["sample_uv"]["ff_hot"] == 167.0
    with pytest.raises(DatasheetError):
        read_noise(write(tmp_path / "bad.csv", "figure,tt\nsample_uv,1\n"))
