# ------------------------------------------------------------------------------
# test_model_params.py  -  model parameter and agree bench arithmetic
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pytest

from kabdwa.waveform import WaveformError, cycle_marks

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"

# agree.py imports model_params by name, so both come from the benches folder
# as one module each and share SimulationError.
sys.path.insert(0, str(BENCHES))

import agree  # noqa: E402
from model_params import (  # noqa: E402
    SimulationError,
    array_capacitances,
    lsb_shape,
    mim_sigma,
    secant_gain,
    spice_number,
    step_readings,
)

METER_FARADS = 1e-12
EDGE_NS = 2.0
TOP_TO_SUM_FARADS = 3e-15

FIRST_ARRAY = {
    "c_msb": 52.1e-15,
    "c_lsb": 50.6e-15,
    "c_term": 51.3e-15,
    "c_s": 51.9e-15,
    "c_p": 7.4e-15,
    "c_f": 3.31e-12,
    "c_top": 0.182e-12,
    "c_wire": 0.041e-12,
    "c_input": 0.027e-12,
}
SECOND_ARRAY = {
    "c_msb": 49.2e-15,
    "c_lsb": 51.8e-15,
    "c_term": 47.5e-15,
    "c_s": 55.6e-15,
    "c_p": 12.3e-15,
    "c_f": 3.18e-12,
    "c_top": 0.251e-12,
    "c_wire": 0.063e-12,
    "c_input": 0.035e-12,
}


# secant gain

def test_equal_gains_give_that_gain():
    assert secant_gain(1500.0, 1500.0, 1500.0) == pytest.approx(1500.0, rel=1e-12, abs=0)
    assert secant_gain(1500.0, 1500.0, 1500.0, full_scale=1.2) == pytest.approx(1500.0, rel=1e-12, abs=0)


def test_falling_gain_gives_the_simpson_integral():
    # 0.1 x (1/2000 + 4/1500 + 1/600) = 0.1 x 29/6000 V at the input for 0.6 V out
    assert secant_gain(2000.0, 1500.0, 600.0) == pytest.approx(36000.0 / 29.0, rel=1e-12, abs=0)
    assert secant_gain(600.0, 1500.0, 2000.0) == pytest.approx(36000.0 / 29.0, rel=1e-12, abs=0)

    # the middle point weighs four times an end
    assert secant_gain(1500.0, 2000.0, 600.0) == pytest.approx(36000.0 / 26.0, rel=1e-12, abs=0)


@pytest.mark.parametrize("gains", [(0.0, 1500.0, 600.0), (2000.0, -1500.0, 600.0), (2000.0, 1500.0, -600.0)])
def test_gain_that_is_not_positive_fails(gains):
    with pytest.raises(SimulationError, match="not positive"):
        secant_gain(*gains)


# array capacitances from the charge steps

def deck_readings(array):
    """Charges a volt and bridge swings that model_caps.sp gives on known parts."""
    divider = 63 * array["c_lsb"] + array["c_term"] + array["c_s"] + array["c_p"]
    r_lsb = 63 * array["c_lsb"] / divider
    r_out = (63 * array["c_lsb"] + array["c_term"]) / divider
    r_top = array["c_s"] / divider
    msb = 63 * array["c_msb"]
    return {
        "w_msb": msb,
        "w_lsb": array["c_s"] * r_lsb,
        "w_out": msb + array["c_s"] * r_out,
        "y_top": msb + array["c_top"] + array["c_s"] * (divider - array["c_s"]) / divider,
        "w_f": array["c_f"],
        "y_sum": array["c_f"] + array["c_wire"],
        "r_lsb": r_lsb,
        "r_out": r_out,
        "r_top": r_top,
    }


def ramp(time_ns, start_ns, height):
    return height * np.clip((time_ns - start_ns) / EDGE_NS, 0.0, 1.0)


def caps_table(array, meter_sign=1.0):
    """caps.txt as the deck's wrdata writes it: time and value for qtop, qsum and the bridge."""
    readings = deck_readings(array)
    time_ns = np.arange(0.0, 1101.0)

    # meters in volts, 1 mV a fC
    qtop = 0.012 + ramp(time_ns, 200, 0.3 * readings["w_msb"] / METER_FARADS)
    qtop += ramp(time_ns, 300, 0.3 * readings["w_lsb"] / METER_FARADS)
    qtop += ramp(time_ns, 600, 0.3 * readings["w_out"] / METER_FARADS)
    qtop -= ramp(time_ns, 800, 0.1 * readings["y_top"] / METER_FARADS)
    qsum = -0.007 + ramp(time_ns, 600, 0.3 * readings["w_f"] / METER_FARADS)
    qsum -= ramp(time_ns, 1000, 0.1 * readings["y_sum"] / METER_FARADS)
    bridge = 0.8 + ramp(time_ns, 100, -0.013)
    bridge += ramp(time_ns, 300, 0.3 * readings["r_lsb"])
    bridge += ramp(time_ns, 600, 0.3 * readings["r_out"])
    bridge += ramp(time_ns, 800, 0.1 * readings["r_top"])

    # the part of c_top that couples TOP and SUM moves the other meter
    qsum += ramp(time_ns, 800, 0.1 * TOP_TO_SUM_FARADS / METER_FARADS)
    qtop += ramp(time_ns, 1000, 0.1 * TOP_TO_SUM_FARADS / METER_FARADS)

    # phase switching at 400 and 420 ns, which no reading may span
    for start, top_step, sum_step, bridge_step in ((400, -0.31, 0.0031, -0.02), (420, 0.027, -0.0012, 0.011)):
        qtop += ramp(time_ns, start, top_step)
        qsum += ramp(time_ns, start, sum_step)
        bridge += ramp(time_ns, start, bridge_step)

    qtop *= meter_sign
    lines = []
    for index, instant in enumerate(time_ns * 1e-9):
        lines.append(" ".join(f"{instant:.17e} {column[index]:.17e}" for column in (qtop, qsum, bridge)))
    return "\n".join(lines) + "\n"


def expected_capacitances(array):
    values = {name: array[name] for name in ("c_msb", "c_lsb", "c_term", "c_s", "c_p", "c_f", "c_top")}
    values["c_sum"] = array["c_wire"] + array["c_input"]
    return values


@pytest.mark.parametrize("array", [FIRST_ARRAY, SECOND_ARRAY])
def test_known_array_comes_back(tmp_path, array):
    path = tmp_path / "caps.txt"
    path.write_text(caps_table(array))
    readings = step_readings(path)
    expected = deck_readings(array)

    # approx's default absolute tolerance of 1e-12 would pass any value in
    # farads, so every comparison here sets abs=0.
    del expected["r_out"]
    assert readings == pytest.approx(expected, rel=1e-9, abs=0)
    values = array_capacitances(readings, array["c_input"])
    assert values == pytest.approx(expected_capacitances(array), rel=1e-9, abs=0)


def test_reversed_meter_fails(tmp_path):
    path = tmp_path / "caps.txt"
    path.write_text(caps_table(FIRST_ARRAY, meter_sign=-1.0))
    with pytest.raises(SimulationError, match="w_msb is not positive"):
        array_capacitances(step_readings(path), FIRST_ARRAY["c_input"])


def test_bridge_parasitic_below_zero_fails(tmp_path):
    path = tmp_path / "caps.txt"
    path.write_text(caps_table(dict(FIRST_ARRAY, c_p=-3e-15)))
    with pytest.raises(SimulationError, match="c_p comes out"):
        array_capacitances(step_readings(path), FIRST_ARRAY["c_input"])


@pytest.mark.parametrize("name", ["w_msb", "w_lsb", "w_out", "y_top", "w_f", "y_sum", "r_lsb", "r_top"])
@pytest.mark.parametrize("sign", [0.0, -1.0])
def test_reading_that_is_not_positive_fails(name, sign):
    readings = deck_readings(FIRST_ARRAY)
    readings[name] *= sign
    with pytest.raises(SimulationError, match=f"{name} is not positive"):
        array_capacitances(readings, FIRST_ARRAY["c_input"])


def test_table_cut_inside_a_line_fails(tmp_path):
    lines = caps_table(FIRST_ARRAY).splitlines()
    lines[700] = " ".join(lines[700].split()[:3])
    path = tmp_path / "caps.txt"
    path.write_text("\n".join(lines[:701]) + "\n")
    with pytest.raises(WaveformError, match="line 701: 3 fields, 6 expected"):
        step_readings(path)


@pytest.mark.parametrize("rows", [951, 1051])
def test_table_that_ends_before_the_last_step_fails(tmp_path, rows):
    lines = caps_table(FIRST_ARRAY).splitlines()
    path = tmp_path / "caps.txt"
    path.write_text("\n".join(lines[:rows]) + "\n")
    with pytest.raises(SimulationError, match="before the last reading"):
        step_readings(path)


@pytest.mark.parametrize("field, message", [("0.0x12", "not a number"), ("nan", "value not finite")])
def test_garbled_number_fails(tmp_path, field, message):
    lines = caps_table(FIRST_ARRAY).splitlines()
    fields = lines[500].split()
    fields[3] = field
    lines[500] = " ".join(fields)
    path = tmp_path / "caps.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError, match=f"line 501: {message}"):
        step_readings(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(WaveformError, match="cannot read"):
        step_readings(tmp_path / "caps.txt")


# LSB unit shape from the wiring

C_LSB = 50.6e-15
R_TOP = 0.036
BRIDGE_COUPLING = 1.2e-15
TOP_COUPLING = {7: 0.1e-15, 20: 0.07e-15, 55: 0.11e-15}


def lsb_netlist(extra, suffixes=True):
    """Netlist with an lsb_array whose units couple to br, some to TOP, and extra bridge coupling."""

    def value(farads):
        return f"{farads * 1e15:.6g}f" if suffixes else f"{farads:.6e}"

    lines = [
        "* other cells",
        ".subckt other b3 br top",
        f"c1 b3 br {value(5e-15)}",
        f"c2 b3 top {value(5e-15)}",
        ".ends other",
        "",
        ".subckt lsb_array VDD VSS TOP OUT BR",
        "xcs BR TOP sky130_fd_pr__cap_mim_m3_1 w=5 l=5.16",
    ]
    for unit in range(63):
        nodes = f"B{unit} BR" if unit == 5 else f"b{unit} br"
        lines.append(f"Cw{unit} {nodes} {value(BRIDGE_COUPLING + extra.get(unit, 0.0))}")
    for unit, farads in TOP_COUPLING.items():
        nodes = f"top b{unit}" if unit == 20 else f"TOP b{unit}"
        lines.append(f"Ct{unit} {nodes} {value(farads)}")
    lines += [
        f"Cx0 b3 b4 {value(2e-15)}",
        f"Cx1 OUT b40 {value(2e-15)}",
        ".ends lsb_array",
        "",
        ".subckt after b40 br",
        f"c1 b40 br {value(9e-15)}",
        ".ends after",
    ]
    return "\n".join(lines) + "\n"


def expected_shape(extra):
    bridge = [BRIDGE_COUPLING + extra.get(unit, 0.0) for unit in range(63)]
    top = [TOP_COUPLING.get(unit, 0.0) for unit in range(63)]
    mean_bridge = sum(bridge) / 63
    mean_top = sum(top) / 63
    return [1.0 + ((bridge[unit] - mean_bridge) + (top[unit] - mean_top) / R_TOP) / C_LSB for unit in range(63)]


@pytest.mark.parametrize("heavy, lighter", [(3, 40), (40, 3)])
def test_heavier_units_take_their_place(tmp_path, heavy, lighter):
    extra = {heavy: 0.5e-15, lighter: 0.2e-15}
    path = tmp_path / "cells.spice"
    path.write_text(lsb_netlist(extra))
    shape = lsb_shape(path, C_LSB, R_TOP)
    assert shape == pytest.approx(expected_shape(extra), rel=1e-9, abs=0)
    assert sum(shape) / 63 == pytest.approx(1.0, rel=1e-12, abs=0)

    # a plain unit weighs the mean less the spread of the extra couplings
    plain = 1.0 - (0.7e-15 / 63 + sum(TOP_COUPLING.values()) / 63 / R_TOP) / C_LSB
    assert shape[heavy] - plain == pytest.approx(0.5e-15 / C_LSB, rel=1e-9, abs=0)
    assert shape[lighter] - plain == pytest.approx(0.2e-15 / C_LSB, rel=1e-9, abs=0)
    assert shape[20] - plain == pytest.approx(0.07e-15 / R_TOP / C_LSB, rel=1e-9, abs=0)
    assert shape[5] == pytest.approx(plain, rel=1e-12, abs=0)


def test_suffixes_and_plain_exponents_agree(tmp_path):
    extra = {3: 0.5e-15, 40: 0.2e-15}
    with_suffixes = tmp_path / "suffixes.spice"
    with_suffixes.write_text(lsb_netlist(extra))
    plain = tmp_path / "plain.spice"
    plain.write_text(lsb_netlist(extra, suffixes=False))
    assert lsb_shape(with_suffixes, C_LSB, R_TOP) == pytest.approx(lsb_shape(plain, C_LSB, R_TOP), rel=1e-12, abs=0)


def test_uniform_wiring_gives_a_flat_shape(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lsb_array top br\n" + "".join(f"c{unit} b{unit} br 1.2f\n" for unit in range(63))
                    + ".ends\n")
    assert lsb_shape(path, C_LSB, R_TOP) == pytest.approx([1.0] * 63, rel=1e-12, abs=0)


def test_netlist_without_lsb_array_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt msb_array top\nc1 b3 br 1.2f\n.ends\n")
    with pytest.raises(SimulationError, match="no lsb_array subcircuit"):
        lsb_shape(path, C_LSB, R_TOP)


def test_lsb_array_without_ends_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lsb_array top br\nc1 b3 br 1.2f\n")
    with pytest.raises(SimulationError):
        lsb_shape(path, C_LSB, R_TOP)


@pytest.mark.parametrize("text, farads", [
    ("1.2f", 1.2e-15),
    ("0.35fF", 0.35e-15),
    ("1.17475E-15", 1.17475e-15),
    ("72a", 72e-18),
    ("3.3p", 3.3e-12),
    ("-2u", -2e-6),
])
def test_spice_numbers_are_read(text, farads):
    assert spice_number(text) == pytest.approx(farads, rel=1e-12, abs=0)


@pytest.mark.parametrize("text", ["", "f1.2", "1.2 f", "1.2.3f", "c=1.2f", "{cu}"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(ValueError):
        spice_number(text)


@pytest.mark.parametrize("text, value", [("1meg", 1e6), ("2k", 2e3)])
def test_large_spice_suffixes_are_read(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12, abs=0)


# MIM matching

def test_unit_sigma_is_the_kit_figure():
    assert mim_sigma(5.0, 5.0) == pytest.approx(4.7e-3 / 5.15, rel=1e-12, abs=0)
    assert 100 * mim_sigma(5.0, 5.0) == pytest.approx(0.0912, abs=2e-4)


def test_four_plates_halve_the_sigma():
    assert mim_sigma(20.45, 20.45, plates=4) == pytest.approx(mim_sigma(20.45, 20.45) / 2, rel=1e-12, abs=0)


# agree bench codes and schedule

SHORT_CODES = [0, 4095, 63, 64]


def pwl_sources(text):
    """Time and value points of every PWL source, by node."""
    sources = {}
    for line in text.splitlines():
        found = re.fullmatch(r"v(\w+) (\w+) 0 pwl\((.*)\)", line)
        assert found and found.group(1) == found.group(2), line
        fields = found.group(3).split()
        assert len(fields) % 2 == 0, line
        time = np.array([spice_number(field) for field in fields[0::2]])
        value = np.array([float(field) for field in fields[1::2]])
        assert np.all(np.diff(time) > 0), line
        sources[found.group(2)] = (time, value)
    return sources


def test_code_sources_hold_each_sub_code():
    sources = pwl_sources(agree.code_sources(SHORT_CODES))
    assert sorted(sources) == ["lcode", "mcode"]

    previous = (0, 0)
    for index, code in enumerate(SHORT_CODES):
        change = (200 + 2500 * index) * 1e-9
        units = (code // 64, code % 64)
        for name, before, after in zip(("mcode", "lcode"), previous, units):
            time, value = sources[name]
            assert np.interp(change, time, value) == pytest.approx(before / 100, abs=1e-12)
            assert np.interp(change + 1e-9, time, value) == pytest.approx(after / 100, abs=1e-12)
            assert np.interp(change + 2499e-9, time, value) == pytest.approx(after / 100, abs=1e-12)
        previous = units


def test_code_sources_and_schedule_agree_cycle_by_cycle():
    rows = agree.schedule(SHORT_CODES)
    assert rows == [(1, 0, 1), (5, 0, 0), (5, 4095, 0), (5, 63, 0), (5, 64, 0)]
    codes = [code for cycles, code, _ in rows for _ in range(cycles)]

    # CODEV of dct_codes.spice, read in the phi1 of each cycle
    sources = pwl_sources(agree.code_sources(SHORT_CODES))
    time = np.linspace(0.0, len(codes) * 500e-9, 20 * len(codes) + 1)
    codev = 6.4 * np.interp(time, *sources["mcode"]) + 0.1 * np.interp(time, *sources["lcode"])
    assert list(cycle_marks(time, codev, 1, len(codes) - 1)) == codes[1:]


def test_agree_codes_settle_apart():
    assert len(set(agree.CODES)) == len(agree.CODES)
    assert all(first != second for first, second in zip(agree.CODES, agree.CODES[1:]))
    assert agree.CYCLES == 1 + agree.HOLD * len(agree.CODES)


def test_agree_deck_runs_the_schedule():
    deck = (BENCHES / "agree.sp").read_text()
    found = re.findall(r"^tran\s+(\S+)\s+(\S+)\s*$", deck, re.M)
    assert len(found) == 1
    stop = spice_number(found[0][1])
    assert stop == pytest.approx(agree.DECK_STOP_NS * 1e-9, rel=1e-12, abs=0)

    # settled_codes takes the whole cycles before the run's last one
    assert int(stop / 500e-9) == agree.CYCLES
    assert f"tran 20n {agree.DECK_STOP_NS}n" in deck
