# ------------------------------------------------------------------------------
# testmode_post.py  -  capture file and recovery error of the testmode bench
# ------------------------------------------------------------------------------
# Reads capture.txt (OUTP, OUTN, UNITV) and run.log in $SIGNOFF_DIR, writes
# capture.csv in the tester's format and extracts every unit's error with the
# project's own extractor. The injected errors are the units that the run
# printed, each MIM with its plate-to-plate wire load, against their own
# values before the injection.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kabdwa.testmode import element_errors, printed_injection, recovery_error, write_capture  # noqa: E402


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    capture = os.path.join(folder, "capture.csv")
    try:
        write_capture(os.path.join(folder, "capture.txt"), capture)
        with open(os.path.join(folder, "run.log")) as stream:
            injected = printed_injection(stream.read())
    except (OSError, ValueError) as err:
        raise SystemExit(f"testmode_post: {err}")

    errors = element_errors(capture)
    for unit in sorted(injected, key=lambda name: (name[0], int(name[1:]))):
        side = "pn".index(unit[0])
        print(f"{unit}: injected {injected[unit]:+.2f} %, read {errors[side][int(unit[1:])] * 100:+.4f} %")
    print(f"error_pct = {recovery_error(errors, injected):.5f}")


if __name__ == "__main__":
    main()
