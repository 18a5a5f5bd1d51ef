# ------------------------------------------------------------------------------
# dct.py  -  settled codes and TH timing from whole-DAC runs
# ------------------------------------------------------------------------------

import numpy as np

from kabdwa.linearity import extrapolated_value
from kabdwa.waveform import CYCLE_S, WaveformError, cycle_marks, phase_ends, read_wrdata


def settled_codes(path, first_cycle=1, settled_volts=1e-6):
    """Settled differential output of every code held in a run, in volts.

    The table holds OUTP, OUTN and CODEV (1 mV a code, valid in the phi1 of
    the cycle that samples it). Cycles before first_cycle are left out, and
    settled_volts is handed to extrapolated_value.
    """
    time, columns = read_wrdata(path, ["outp", "outn", "codev"])
    last = int(time[-1] / CYCLE_S) - 1
    if last - first_cycle + 1 < 3:
        raise WaveformError(f"{path}: {last - first_cycle + 1} whole cycles from cycle {first_cycle}, at least 3 needed")
    _, ends = phase_ends(time, columns["outp"] - columns["outn"], first_cycle, last)
    codes = cycle_marks(time, columns["codev"], first_cycle, last)
    return settled_values(ends, codes, path, settled_volts)


def settled_values(ends, codes, source, settled_volts=1e-6):
    """Settled value of every code from the phi2 ends of the cycles that hold it.

    ends and codes give one phi2 end and one code a cycle. The value of a
    code is extrapolated from the phi2 ends of three of its cycles: the last
    three for the final code, and otherwise the three before its last,
    because the next code's TH edge falls inside its last phi2. A code whose
    two steps are both below settled_volts takes its last value. source names
    the run in errors.
    """
    if len(ends) != len(codes):
        raise WaveformError(f"{source}: {len(ends)} phi2 ends against {len(codes)} codes")
    result, begin = {}, 0
    for index in range(1, len(codes) + 1):
        if index == len(codes) or codes[index] != codes[begin]:
            code = int(codes[begin])
            final = index == len(codes)
            needed = 3 if final else 4
            if index - begin < needed:
                raise WaveformError(f"{source}: code {code} held {index - begin} cycles, {needed} needed")
            if code in result:
                raise WaveformError(f"{source}: code {code} held twice")
            stop = index if final else index - 1
            result[code] = extrapolated_value(*ends[stop - 3:stop], settled_volts=settled_volts)
            begin = index
    return result


def edges_in_phase(path, lines, phase, vdd):
    """Crossings of the named lines at half supply while the phase is high.

    Returns (crossings while the phase is high, all crossings).
    """
    time, columns = read_wrdata(path, list(lines) + [phase])
    level = columns[phase]
    inside = total = 0
    for name in lines:
        high = columns[name] > vdd / 2
        crossings = np.flatnonzero(high[1:] != high[:-1])
        total += len(crossings)
        inside += int(np.sum(np.maximum(level[crossings], level[crossings + 1]) > vdd / 2))
    return inside, total
