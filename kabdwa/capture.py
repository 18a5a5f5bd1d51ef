# ------------------------------------------------------------------------------
# capture.py  -  test-mode capture reader
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

HEADER = "unit,vout_v"
CLOSING = "end"
BASE = "base"
UNITS_PER_SIDE = 63

# In the differential output (OUTP - OUTN) a unit of either side reads above
# the baseline: a P unit charged to VREFP raises OUTP, an N unit charged to
# VREFN lowers OUTN.
SIDE_SIGN = {"p": 1.0, "n": 1.0}

UNITS = (BASE,) + tuple(
    f"{side}{index}" for side in SIDE_SIGN for index in range(UNITS_PER_SIDE)
)
KNOWN = frozenset(UNITS)

# Python's float() also takes "nan", "inf", spaces and digit underscores,
# so numbers are matched first.
NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")
COUNT = re.compile(r"\d+")


class CaptureError(ValueError):
    """A capture file that is refused, with its path and line."""

    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        where = f"{path}, line {line}" if line is not None else f"{path}"
        super().__init__(f"{where}: {message}")


@dataclass(frozen=True)
class Capture:
    path: str
    means: dict
    counts: dict

    def reading(self, unit):
        """Charge of one unit relative to the baseline, positive on both sides."""
        return SIDE_SIGN[unit[0]] * (self.means[unit] - self.means[BASE])


def read_capture(path):
    """Read a capture, average repeated rows and check every unit against the baseline."""
    path = Path(path)
    try:
        raw = path.read_bytes()
    except OSError as err:
        raise CaptureError(path, None, f"cannot read capture ({err.strerror})") from None
    text = raw.decode("utf-8", errors="replace")

    lines = text.split("\n")
    complete = lines[-1] == ""
    if complete:
        lines.pop()
    if not lines:
        raise CaptureError(path, 1, f"empty file, header '{HEADER}' expected")

    # header
    header = lines[0].rstrip("\r")
    if header != HEADER:
        raise CaptureError(path, 1, f"header '{header}' found, '{HEADER}' expected")

    # sample rows and closing line
    sums = {}
    counts = {}
    first_line = {}
    rows = 0
    closing_line = None
    last = len(lines)
    for number, line in enumerate(lines[1:], start=2):
        line = line.rstrip("\r")
        if closing_line is not None:
            raise CaptureError(path, number, "text after the closing line")
        if not line.strip():
            raise CaptureError(path, number, "blank line")

        fields = [field.strip() for field in line.split(",")]
        unit = fields[0]
        if number == last and not complete and unit != CLOSING:
            raise CaptureError(path, number, f"row '{line}' cut short at end of file")
        if len(fields) != 2:
            raise CaptureError(path, number, f"2 fields expected, {len(fields)} found in '{line}'")
        value = fields[1]

        if unit == CLOSING:
            if not COUNT.fullmatch(value):
                raise CaptureError(path, number, f"garbled row count '{value}'")
            if int(value) != rows:
                raise CaptureError(
                    path, number, f"closing line counts {int(value)} rows, {rows} read"
                )
            closing_line = number
            continue

        if unit not in KNOWN:
            raise CaptureError(path, number, f"unknown unit '{unit}'")
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise CaptureError(path, number, f"garbled number '{value}'")

        sums[unit] = sums.get(unit, 0.0) + float(value)
        counts[unit] = counts.get(unit, 0) + 1
        first_line.setdefault(unit, number)
        rows += 1

    if closing_line is None:
        raise CaptureError(
            path, last + 1, f"file ends without the closing line '{CLOSING},{rows}'"
        )

    # completeness
    missing = [unit for unit in UNITS if unit not in counts]
    if missing:
        named = ", ".join(missing[:6]) + (f" and {len(missing) - 6} more" if len(missing) > 6 else "")
        raise CaptureError(path, closing_line, f"unit missing before the closing line: {named}")

    capture = Capture(
        path=str(path),
        means={unit: sums[unit] / counts[unit] for unit in UNITS},
        counts=dict(counts),
    )

    # every unit above the baseline
    for unit in sorted(UNITS[1:], key=first_line.get):
        charge = capture.reading(unit)
        if charge <= 0.0:
            raise CaptureError(
                path,
                first_line[unit],
                f"unit {unit} gives no charge: {charge * 1e3:+.6f} mV against the baseline",
            )
    return capture
