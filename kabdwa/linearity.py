# ------------------------------------------------------------------------------
# linearity.py  -  end-point INL and DCT settled value
# ------------------------------------------------------------------------------

import numpy as np


def _vector(name, values):
    if values is None:
        raise ValueError(f"{name} missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as err:
        raise ValueError(f"{name} is not numeric ({err})") from None
    if array.ndim != 1:
        raise ValueError(f"{name} must be a sequence of numbers")
    if not np.all(np.isfinite(array)):
        raise ValueError(f"{name} holds a value that is not finite")
    return array


def _scalar(name, value):
    if value is None:
        raise ValueError(f"{name} missing")
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ValueError(f"{name} is not finite")
    return number


def _checked(codes, volts, lsb_volts):
    codes = _vector("codes", codes)
    volts = _vector("volts", volts)
    lsb_volts = _scalar("lsb_volts", lsb_volts)
    if len(codes) != len(volts):
        raise ValueError(f"{len(codes)} codes against {len(volts)} voltages")
    if len(codes) < 3:
        raise ValueError(f"at least 3 codes needed, {len(codes)} given")
    if np.any(codes != np.round(codes)):
        raise ValueError("codes must be whole numbers")
    if len(np.unique(codes)) != len(codes):
        raise ValueError("repeated code")
    if lsb_volts <= 0.0:
        raise ValueError("lsb_volts must be positive")
    return codes, volts, lsb_volts


def inl_lsb(codes, volts, lsb_volts):
    """INL of each code in LSB, after the line through the lowest and highest code is removed.

    The result follows the order of the codes given.
    """
    codes, volts, lsb_volts = _checked(codes, volts, lsb_volts)
    low = int(np.argmin(codes))
    high = int(np.argmax(codes))
    slope = (volts[high] - volts[low]) / (codes[high] - codes[low])
    line = volts[low] + slope * (codes - codes[low])
    return (volts - line) / lsb_volts


def worst_inl(codes, volts, lsb_volts):
    """Largest INL by magnitude, signed, in LSB, and the code where it occurs."""
    inl = inl_lsb(codes, volts, lsb_volts)
    index = int(np.argmax(np.abs(inl)))
    return float(inl[index]), int(np.asarray(codes, dtype=float)[index])


def settled_value(v_previous, v_last):
    """Final value of the DCT output from its last two phi2 ends.

    With Cf equal to the array, each phi2 moves the output half way,
    H(z) = 1/(2 - z^-1), so the final value is 2 V[n] - V[n-1].
    """
    return 2.0 * _scalar("v_last", v_last) - _scalar("v_previous", v_previous)


def extrapolated_value(v_first, v_second, v_third, settled_volts=1e-6):
    """Final value of a first-order settling sequence from three phi2 ends.

    Each phi2 moves the output a fraction a of the way, with a near 1/2 but
    set by the real array and Cf. The ratio of successive steps gives 1 - a,
    so the limit is V3 + (V3 - V2) r / (1 - r) with r = (V3 - V2) / (V2 - V1).
    A sequence whose steps are both below settled_volts has settled, and its
    last value is returned, since the ratio of two residues means nothing.
    """
    v1 = _scalar("v_first", v_first)
    v2 = _scalar("v_second", v_second)
    v3 = _scalar("v_third", v_third)
    step1, step2 = v2 - v1, v3 - v2
    if abs(step1) < settled_volts and abs(step2) < settled_volts:
        return v3
    if step1 == 0.0:
        raise ValueError("sequence moved after standing still")
    ratio = step2 / step1
    if not 0.0 <= ratio < 0.9:
        raise ValueError(f"sequence does not settle geometrically (ratio {ratio:.3g})")
    return v3 + step2 * ratio / (1.0 - ratio)
