#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# make_cases.py  -  synthetic test-mode captures for the extractor tests
# ------------------------------------------------------------------------------

import argparse
from pathlib import Path

import numpy as np

UNITS_PER_SIDE = 63
UNITS = ("base",) + tuple(f"{side}{index}" for side in "pn" for index in range(UNITS_PER_SIDE))

# Nominal readings
# The N side is made 0.4 % weaker than the P side, so that a reader which
# refers both sides to one mean is caught.
BASE_VOLTS = 0.41e-3
UNIT_VOLTS = {"p": 2.34e-3, "n": 2.34e-3 * 0.996}
SIDE_SIGN = {"p": 1.0, "n": 1.0}

# Noise of one capture (kT/C, differential)
NOISE_VOLTS = 49e-6
NOISE_SEED = 20240

# Named errors in percent of the nominal unit, never at mirror indices
NAMED_ERRORS = {
    "p3": +0.5, "p17": -0.5, "p40": +0.5, "p58": -0.5,
    "n6": -0.5, "n22": +0.5, "n35": -0.5, "n61": +0.5,
}

DEFAULT_FOLDER = Path(__file__).resolve().parent.parent / "tests" / "cases"


def unit_volts(injected):
    """Noiseless output of every unit for errors given in percent of the nominal unit."""
    volts = {"base": BASE_VOLTS}
    for unit in UNITS[1:]:
        side = unit[0]
        weight = 1.0 + injected.get(unit, 0.0) / 100.0
        volts[unit] = BASE_VOLTS + SIDE_SIGN[side] * UNIT_VOLTS[side] * weight
    return volts


def rows_text(rows):
    return "".join(f"{unit},{value:.9e}\n" for unit, value in rows)


def capture_text(volts, rows_per_unit=1, noise_volts=0.0, seed=NOISE_SEED):
    """Whole capture, unit after unit, with Gaussian noise on every row."""
    means = np.array([volts[unit] for unit in UNITS])
    values = np.repeat(means[:, None], rows_per_unit, axis=1)
    if noise_volts > 0.0:
        values = values + np.random.default_rng(seed).normal(0.0, noise_volts, values.shape)
    units = [unit for unit in UNITS for _ in range(rows_per_unit)]
    body = rows_text(zip(units, values.ravel()))
    return f"unit,vout_v\n{body}end,{len(units)}\n"


def noisy_capture_text(rows_per_unit):
    return capture_text(unit_volts(NAMED_ERRORS), rows_per_unit, NOISE_VOLTS)


def faulty_cases(good):
    """Refused captures made from a good one, each with the line its error must name.

    The good capture has the header on line 1, base on line 2, p0 to p62 on
    lines 3 to 65, n0 to n62 on lines 66 to 128 and the closing line on 129.
    """
    lines = good.splitlines(keepends=True)
    volts = unit_volts(NAMED_ERRORS)

    def replaced(number, text):
        return "".join(lines[: number - 1]) + text + "".join(lines[number:])

    cut = lines[43]
    return {
        "bad_truncated_row.csv":     ("".join(lines[:43]) + cut[: len(cut) // 2], 44),
        "bad_no_closing_line.csv":   ("".join(lines[:128]), 129),
        "bad_count.csv":             (replaced(129, "end,126\n"), 129),
        "bad_garbled_number.csv":    (replaced(23, lines[22].replace("e-03", "o-03")), 23),
        "bad_unknown_unit.csv":      (replaced(66, lines[65].replace("n0,", "n63,")), 66),
        "bad_missing_unit.csv":      ("".join(lines[:82] + lines[83:128]) + "end,126\n", 128),
        "bad_at_baseline.csv":       (replaced(12, f"p9,{BASE_VOLTS:.9e}\n"), 12),
        "bad_n_below_baseline.csv":  (replaced(96, f"n30,{2 * BASE_VOLTS - volts['n30']:.9e}\n"), 96),
        "bad_header.csv":            (replaced(1, "unit,vout\n"), 1),
        "bad_empty.csv":             ("", 1),
        "bad_blank_line.csv":        (replaced(51, "\n" + lines[50]), 51),
        "bad_after_closing.csv":     (good + "p0,2.34e-03\n", 130),
    }


def committed_cases():
    """Every capture kept under tests/cases, by file name."""
    good = capture_text(unit_volts(NAMED_ERRORS))
    cases = {
        "named_errors.csv": good,
        "nominal.csv":      capture_text(unit_volts({})),
    }
    cases.update({name: text for name, (text, _) in faulty_cases(good).items()})
    return cases


def main():
    parser = argparse.ArgumentParser(description="Write the synthetic test-mode captures.")
    parser.add_argument("--out", type=Path, default=DEFAULT_FOLDER, help="output folder")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    for name, text in committed_cases().items():
        (arguments.out / name).write_text(text)
        print(f"wrote {arguments.out / name}")


if __name__ == "__main__":
    main()
