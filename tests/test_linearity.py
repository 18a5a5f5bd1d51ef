# ------------------------------------------------------------------------------
# test_linearity.py  -  end-point INL and DCT settled value
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from kabdwa.linearity import extrapolated_value, inl_lsb, settled_value, worst_inl

LSB = 0.6 / 4096
CODES = np.array([0, 63, 64, 512, 768, 1024, 1280, 1536, 1792, 2048,
                  2304, 2560, 2816, 3072, 3328, 3584, 4095])


def transfer(codes, bow_lsb=0.0, gain=1.01, offset=3e-3):
    """Output with gain and offset errors and a parabolic bow of known peak."""
    position = codes / 4095
    return offset + gain * codes * LSB + bow_lsb * LSB * 4 * position * (1 - position)


# ------------------------------------------------------------------------------
# INL
# ------------------------------------------------------------------------------

def test_bowed_transfer_gives_known_inl():
    position = CODES / 4095
    expected = 1.2 * 4 * position * (1 - position)
    inl = inl_lsb(CODES, transfer(CODES, bow_lsb=1.2), LSB)
    assert np.allclose(inl, expected, atol=1e-9)

    value, code = worst_inl(CODES, transfer(CODES, bow_lsb=1.2), LSB)
    assert code == 2048
    assert value == pytest.approx(1.2 * 4 * (2048 / 4095) * (1 - 2048 / 4095), abs=1e-6)


def test_straight_transfer_gives_zero_inl():
    assert np.max(np.abs(inl_lsb(CODES, transfer(CODES), LSB))) < 1e-9


def test_code_order_does_not_matter():
    order = np.random.default_rng(3).permutation(len(CODES))
    volts = transfer(CODES, bow_lsb=-0.7)
    assert np.allclose(inl_lsb(CODES[order], volts[order], LSB), inl_lsb(CODES, volts, LSB)[order])


@pytest.mark.parametrize("low, high, worst, code", [(0.8, -1.1, -1.1, 3584), (-1.1, 0.8, -1.1, 512)])
def test_worst_inl_takes_largest_magnitude(low, high, worst, code):
    volts = transfer(CODES)
    volts[CODES == 512] += low * LSB
    volts[CODES == 3584] += high * LSB
    value, where = worst_inl(CODES, volts, LSB)
    assert value == pytest.approx(worst, abs=1e-9)
    assert where == code


BAD_INPUTS = {
    "codes missing":    (None, [0.0, 0.1, 0.2], LSB),
    "volts missing":    ([0, 1, 2], None, LSB),
    "empty":            ([], [], LSB),
    "unequal lengths":  ([0, 1, 2], [0.0, 0.1], LSB),
    "not finite":       ([0, 1, 2], [0.0, float("nan"), 0.2], LSB),
    "infinite":         ([0, 1, 2], [0.0, float("inf"), 0.2], LSB),
    "repeated code":    ([0, 1, 1], [0.0, 0.1, 0.2], LSB),
    "two codes":        ([0, 1], [0.0, 0.1], LSB),
    "garbled":          ([0, 1, 2], ["0.0", "0.1x", "0.2"], LSB),
    "fractional code":  ([0, 1.5, 2], [0.0, 0.1, 0.2], LSB),
    "lsb missing":      ([0, 1, 2], [0.0, 0.1, 0.2], None),
    "lsb zero":         ([0, 1, 2], [0.0, 0.1, 0.2], 0.0),
}


@pytest.mark.parametrize("codes, volts, lsb", BAD_INPUTS.values(), ids=BAD_INPUTS.keys())
def test_bad_input_is_refused(codes, volts, lsb):
    with pytest.raises(ValueError):
        inl_lsb(codes, volts, lsb)
    with pytest.raises(ValueError):
        worst_inl(codes, volts, lsb)


# ------------------------------------------------------------------------------
# DCT settled value
# ------------------------------------------------------------------------------

def test_settled_value_of_dct_sequence():
    target = 0.3
    outputs = [-0.1]
    for _ in range(6):
        outputs.append((target + outputs[-1]) / 2)

    for previous, last in zip(outputs, outputs[1:]):
        assert settled_value(previous, last) == pytest.approx(target, abs=1e-12)
    assert abs(outputs[3] - target) > 10 * LSB


@pytest.mark.parametrize("previous, last", [(None, 0.1), (0.1, None), (0.1, float("nan")), ("0.1x", 0.2)])
def test_settled_value_refuses_bad_input(previous, last):
    with pytest.raises(ValueError):
        settled_value(previous, last)


# ==============================================================================
# Three-point extrapolation
# ==============================================================================


@pytest.mark.parametrize("fraction", [0.45, 0.5, 0.55])
@pytest.mark.parametrize("start, target", [(0.0, 0.6), (0.6, 0.0), (0.3, 0.3001)])
def test_extrapolated_value_of_first_order_sequence(fraction, start, target):
    values, value = [], start
    for _ in range(5):
        value += fraction * (target - value)
        values.append(value)
    assert extrapolated_value(*values[-3:]) == pytest.approx(target, abs=1e-12)


def test_extrapolated_value_beats_two_point_rule_off_one_half():
    # a = 0.45: the two-point rule is off by tens of microvolts, this one is exact
    values, value = [], 0.0
    for _ in range(4):
        value += 0.45 * (0.6 - value)
        values.append(value)
    assert abs(settled_value(values[-2], values[-1]) - 0.6) > 1e-3
    assert extrapolated_value(*values[-3:]) == pytest.approx(0.6, abs=1e-12)


def test_extrapolated_value_of_settled_sequence():
    assert extrapolated_value(0.25, 0.25, 0.25) == 0.25
    assert extrapolated_value(0.25, 0.25 + 2e-7, 0.25 - 1e-7) == 0.25 - 1e-7


@pytest.mark.parametrize("values", [(0.0, 0.1, 0.3), (0.0, 0.1, -0.1), (0.2, 0.2, 0.3), (0.2, 0.2 + 2e-7, 0.3)])
def test_extrapolated_value_refuses_non_settling(values):
    with pytest.raises(ValueError):
        extrapolated_value(*values)


@pytest.mark.parametrize("values", [(None, 0.1, 0.2), (0.0, "x", 0.2), (0.0, 0.1, float("nan"))])
def test_extrapolated_value_refuses_bad_input(values):
    with pytest.raises(ValueError):
        extrapolated_value(*values)
