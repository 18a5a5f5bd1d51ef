# ------------------------------------------------------------------------------
# dct_post.py  -  settled codes, INL and offset from a DCT run
# ------------------------------------------------------------------------------
# Reads dct.txt, written by the inl, offset and run decks in $SIGNOFF_DIR:
# OUTP, OUTN and the deck's CODEV line, 1 mV a code, which holds in the phi1
# of each cycle the code that the array samples there. Each code is held for
# several cycles; its settled output is extrapolated from three phi2 ends, so
# a real filter coefficient off one half costs nothing. The last phi2 of a
# hold is left out, because the next code's TH edge falls inside it.

import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from kabdwa.linearity import extrapolated_value, worst_inl  # noqa: E402
from kabdwa.waveform import CYCLE_S, LSB_V, phase_ends, read_wrdata  # noqa: E402


def settled_codes(path):
    time, columns = read_wrdata(path, ["outp", "outn", "codev"])
    last = int(time[-1] / CYCLE_S) - 1
    _, ends = phase_ends(time, columns["outp"] - columns["outn"], 1, last)

    # code of cycle k, read in its phi1
    starts = (np.arange(1, last + 1)) * CYCLE_S + 100e-9
    codes = np.rint(np.interp(starts, time, columns["codev"]) / 1e-3).astype(int)

    result = {}
    begin = 0
    for index in range(1, len(codes) + 1):
        if index == len(codes) or codes[index] != codes[begin]:
            if index - begin < 4:
                raise SystemExit(f"dct_post: code {codes[begin]} held {index - begin} cycles, 4 needed")
            if codes[begin] in result:
                raise SystemExit(f"dct_post: code {codes[begin]} visited twice")
            result[int(codes[begin])] = extrapolated_value(*ends[index - 4:index - 1])
            begin = index
    return result


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("inl", "offset", "run"):
        raise SystemExit("usage: dct_post.py inl|offset|run")
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), "dct.txt")
    settled = settled_codes(path)

    if sys.argv[1] == "offset":
        if set(settled) != {2048}:
            raise SystemExit(f"dct_post: offset run holds codes {sorted(settled)}, only 2048 expected")
        print(f"offset_mv = {(settled[2048] - 2048 * LSB_V) * 1e3:.4f}")
        return

    if sys.argv[1] == "run":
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
