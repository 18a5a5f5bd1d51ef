# ------------------------------------------------------------------------------
# dct_post.py  -  settled codes, INL and offset from a DCT run
# ------------------------------------------------------------------------------
# Reads dct.txt, written by the inl, offset and run decks in $SIGNOFF_DIR,
# and prints the bench's figure. The run bench also leaves th.txt, four TH
# lines and phi1, and fails if a TH line moves while phi1 is high.

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kabdwa.dct import edges_in_phase, settled_codes  # noqa: E402
from kabdwa.linearity import worst_inl  # noqa: E402
from kabdwa.waveform import LSB_V  # noqa: E402


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("inl", "offset", "run"):
        raise SystemExit("usage: dct_post.py inl|offset|run")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    # The offset run starts settled and converts from cycle 0. Its residue can
    # be a few uV, too small for the ratio of two steps to mean anything, so
    # steps under 10 uV (0.01 mV of a 15 mV row) take the last phi2 end.
    if sys.argv[1] == "offset":
        settled = settled_codes(os.path.join(folder, "dct.txt"), first_cycle=0, settled_volts=10e-6)
    else:
        settled = settled_codes(os.path.join(folder, "dct.txt"))

    if sys.argv[1] == "offset":
        if set(settled) != {2048}:
            raise SystemExit(f"dct_post: offset run holds codes {sorted(settled)}, only 2048 expected")
        print(f"offset_mv = {(settled[2048] - 2048 * LSB_V) * 1e3:.4f}")
        return

    if sys.argv[1] == "run":
        count, edges = edges_in_phase(os.path.join(folder, "th.txt"),
                                      ["thm0", "thm40", "thl0", "thl21"], "ph1", float(os.environ["SIGNOFF_VDD"]))
        print(f"{edges} TH edges on four lines, {count} of them while phi1 is high")
        if edges == 0 or count:
            raise SystemExit("dct_post: TH must move, and only while phi1 is low")
        if set(settled) != {0, 4095, 2048, 64, 63}:
            raise SystemExit(f"dct_post: run holds codes {sorted(settled)}, 0 4095 2048 64 63 expected")
        errors = {code: (settled[code] - settled[0]) / LSB_V - code for code in settled}
        for code, error in errors.items():
            print(f"code {code:4d}: {settled[code] * 1e3:9.4f} mV, {error:+8.3f} LSB")
        print(f"error_lsb = {max(abs(error) for error in errors.values()):.4f}")
        return

    codes = sorted(settled)
    if len(codes) != 17:
        raise SystemExit(f"dct_post: {len(codes)} codes settled, 17 expected")
    volts = [settled[code] for code in codes]
    inl, where = worst_inl(codes, volts, LSB_V)
    for code, value in zip(codes, volts):
        print(f"code {code:4d}: {value * 1e3:9.4f} mV, {value / LSB_V - code:+8.3f} LSB from code x LSB")
    print(f"inl worst at code {where}")
    print(f"inl_lsb = {abs(inl):.4f}")


if __name__ == "__main__":
    main()
