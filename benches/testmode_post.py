# ------------------------------------------------------------------------------
# testmode_post.py  -  capture file and recovery error of the testmode bench
# ------------------------------------------------------------------------------
# Reads capture.txt (OUTP, OUTN, UNITV) and run.log in $SIGNOFF_DIR, writes
# capture.csv in the tester's format and extracts every unit's error with the
# project's own extractor. The injected errors are the capacitors that the
# run printed, against its unaltered unit.

import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kabdwa.testmode import element_errors, recovery_error  # noqa: E402
from kabdwa.waveform import CYCLE_S, cycle_marks, phase_ends, read_wrdata  # noqa: E402


def unit_name(step):
    side, unit = divmod(step - 1, 64)
    if side not in (0, 1) or not 0 <= unit <= 63:
        raise SystemExit(f"testmode_post: UNITV step {step} names no unit")
    return "base" if unit == 63 else f"{'pn'[side]}{unit}"


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    time, columns = read_wrdata(os.path.join(folder, "capture.txt"), ["outp", "outn", "unitv"])
    last = int(time[-1] / CYCLE_S) - 1
    first = 6
    _, ends = phase_ends(time, columns["outp"] - columns["outn"], first, last)
    steps = cycle_marks(time, columns["unitv"], first, last)

    rows = [f"{unit_name(step)},{value:.9e}" for step, value in zip(steps, ends)]
    capture = os.path.join(folder, "capture.csv")
    with open(capture, "w") as stream:
        stream.write("unit,vout_v\n" + "\n".join(rows) + f"\nend,{len(rows)}\n")

    with open(os.path.join(folder, "run.log")) as stream:
        printed = dict(re.findall(r"^capacitor (unit|[pn]\d+) ([\d.eE+-]+)$", stream.read(), re.M))
    if "unit" not in printed or len(printed) != 9:
        raise SystemExit(f"testmode_post: run.log gives {len(printed)} capacitors, the unit and 8 injected expected")
    nominal = float(printed.pop("unit"))
    injected = {name: (float(value) / nominal - 1.0) * 100.0 for name, value in printed.items()}

    errors = element_errors(capture)
    for unit in sorted(injected, key=lambda name: (name[0], int(name[1:]))):
        side = "pn".index(unit[0])
        print(f"{unit}: injected {injected[unit]:+.2f} %, read {errors[side][int(unit[1:])] * 100:+.4f} %")
    print(f"error_pct = {recovery_error(errors, injected):.5f}")


if __name__ == "__main__":
    main()
