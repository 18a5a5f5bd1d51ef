# ------------------------------------------------------------------------------
# testmode.py  -  MSB unit capacitor errors from test-mode captures
# ------------------------------------------------------------------------------

import argparse
import re
import sys

import numpy as np

from kabdwa.capture import (
    BASE,
    CLOSING,
    HEADER,
    SIDE_SIGN,
    UNITS,
    UNITS_PER_SIDE,
    Capture,
    CaptureError,
    read_capture,
)
from kabdwa.waveform import CYCLE_S, cycle_marks, phase_ends, read_wrdata

SIDES = tuple(SIDE_SIGN)


def relative_to_mean(weights):
    """Each weight against its own side's mean, as a fraction."""
    weights = np.asarray(weights, dtype=float)
    return weights / weights.mean() - 1.0


def element_errors(source):
    """Errors of the 63 P units and the 63 N units, as fractions of each side's mean."""
    capture = source if isinstance(source, Capture) else read_capture(source)
    return tuple(
        relative_to_mean([capture.reading(f"{side}{index}") for index in range(UNITS_PER_SIDE)])
        for side in SIDES
    )


def injected_errors(injected):
    """Errors that an injection should read, re-referred to each side's mean.

    The injection is given in percent of the nominal unit, for example
    {"p5": +0.5, "n17": -0.5}.
    """
    weights = {side: np.ones(UNITS_PER_SIDE) for side in SIDES}
    for unit, percent in injected.items():
        if unit not in UNITS or unit == BASE:
            raise ValueError(f"unknown unit '{unit}' in the injected errors")
        weights[unit[0]][int(unit[1:])] += float(percent) / 100.0
    return tuple(relative_to_mean(weights[side]) for side in SIDES)


def recovery_error(errors, injected):
    """Largest difference, in percent of a unit, between extracted and injected errors.

    Every unit of both sides is compared, so an error that lands on the
    wrong unit or side is seen at both places.
    """
    expected = injected_errors(injected)
    worst = 0.0
    for side, extracted, wanted in zip(SIDES, errors, expected):
        extracted = np.asarray(extracted, dtype=float)
        if extracted.shape != (UNITS_PER_SIDE,):
            raise ValueError(f"{UNITS_PER_SIDE} errors expected on side {side}, got shape {extracted.shape}")
        worst = max(worst, float(np.max(np.abs(extracted - wanted))) * 100.0)
    return worst


def recovery_error_against(errors, reference, injected):
    """Recovery error once each unit's own error, read in a run without injection, is taken out."""
    removed = tuple(
        np.asarray(side, dtype=float) - np.asarray(own, dtype=float)
        for side, own in zip(errors, reference)
    )
    return recovery_error(removed, injected)


# ------------------------------------------------------------------------------
# Bench output
# ------------------------------------------------------------------------------

FIRST_CYCLE = 6
PRINTED = re.compile(r"^capacitor xmsb([pn])\.xc(\d+) (\S+) (\S+)$", re.M)


def unit_name(step):
    """Unit of a UNITV step (side x 64 + unit + 1); unit 63 is the baseline."""
    side, unit = divmod(step - 1, 64)
    if side not in (0, 1) or not 0 <= unit <= 63:
        raise ValueError(f"UNITV step {step} names no unit")
    return BASE if unit == 63 else f"{'pn'[side]}{unit}"


def write_capture(wrdata_path, capture_path):
    """Capture file from the bench's OUTP, OUTN and UNITV, one row a cycle from cycle 6."""
    time, columns = read_wrdata(wrdata_path, ["outp", "outn", "unitv"])
    last = int(time[-1] / CYCLE_S) - 1
    _, ends = phase_ends(time, columns["outp"] - columns["outn"], FIRST_CYCLE, last)
    steps = cycle_marks(time, columns["unitv"], FIRST_CYCLE, last)
    rows = [f"{unit_name(step)},{value:.9e}" for step, value in zip(steps, ends)]
    with open(capture_path, "w") as stream:
        stream.write(f"{HEADER}\n" + "\n".join(rows) + f"\n{CLOSING},{len(rows)}\n")
    return len(rows)


def printed_injection(log_text, expected=8):
    """Injected errors in percent, from the capacitor values that the bench printed before and after."""
    printed = PRINTED.findall(log_text)
    if len(printed) != expected:
        raise ValueError(f"the log gives {len(printed)} injected capacitors, {expected} expected")
    injected = {}
    for side, unit, before, after in printed:
        try:
            injected[f"{side}{unit}"] = (float(after) / float(before) - 1.0) * 100.0
        except ValueError:
            raise ValueError(f"garbled capacitor value on unit {side}{unit}") from None
    return injected


def error_lines(errors):
    """One line a unit, for example 'p5 = +0.5012 %'."""
    # Adding 0.0 turns a rounded -0.0 into +0.0.
    return [
        f"{side}{index} = {round(error * 100.0, 4) + 0.0:+.4f} %"
        for side, side_errors in zip(SIDES, errors)
        for index, error in enumerate(side_errors)
    ]


def parse_injected(text):
    """Injected errors from 'p3=+0.5,n6=-0.5'."""
    injected = {}
    for item in text.split(","):
        unit, separator, percent = item.partition("=")
        try:
            injected[unit.strip()] = float(percent)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{item}' is not UNIT=PERCENT") from None
        if not separator:
            raise argparse.ArgumentTypeError(f"'{item}' is not UNIT=PERCENT")
    return injected


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m kabdwa.testmode",
        description="Print each MSB unit's error, relative to its side's mean, from a test-mode capture.",
    )
    parser.add_argument("capture", help="capture file (unit,vout_v rows closed by end,N)")
    parser.add_argument(
        "--injected",
        type=parse_injected,
        metavar="UNIT=PERCENT,...",
        help="known injected errors; adds the line 'error_pct = ...' with the largest recovery error",
    )
    arguments = parser.parse_args(argv)

    try:
        errors = element_errors(arguments.capture)
        worst = recovery_error(errors, arguments.injected) if arguments.injected else None
    except (CaptureError, ValueError) as err:
        print(f"error: {err}", file=sys.stderr)
        return 1

    print("\n".join(error_lines(errors)))
    if worst is not None:
        print(f"error_pct = {worst:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
