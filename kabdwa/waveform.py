# ------------------------------------------------------------------------------
# waveform.py  -  ngspice wrdata tables and phase-end samples
# ------------------------------------------------------------------------------

import math

import numpy as np

CYCLE_S = 500e-9
LSB_V = 0.6 / 4096


class WaveformError(ValueError):
    """A wrdata table that cannot be read."""


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time and one vector per name."""
    try:
        text = open(path).read()
    except OSError as err:
        raise WaveformError(f"{path}: cannot read ({err.strerror})") from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * len(names):
            raise WaveformError(f"{path}, line {number}: {len(fields)} fields, {2 * len(names)} expected")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveformError(f"{path}, line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise WaveformError(f"{path}, line {number}: value not finite")
        rows.append(values)
    if len(rows) < 2:
        raise WaveformError(f"{path}: fewer than two time points")
    table = np.array(rows)
    time = table[:, 0]
    if np.any(np.diff(time) <= 0):
        raise WaveformError(f"{path}: time does not increase")
    return time, {name: table[:, 2 * index + 1] for index, name in enumerate(names)}


def phase_ends(time, values, first_cycle, last_cycle, before_s=3e-9):
    """Values just before the end of phi2 of cycles first_cycle to last_cycle.

    phi2 of cycle k ends just after CLK rises at (k + 1) x 500 ns.
    """
    instants = (np.arange(first_cycle, last_cycle + 1) + 1) * CYCLE_S - before_s
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise WaveformError(f"samples up to {instants[-1] * 1e6:.3f} us lie outside the run ({time[-1] * 1e6:.3f} us)")
    return instants, np.interp(instants, time, values)


def cycle_marks(time, marker, first_cycle, last_cycle, step_volts=1e-3):
    """Integer steps of a bench's marker line read in the phi1 of each cycle.

    The decks set a marker (the code, or the unit read) 200 ns before the
    cycle that samples it, so it is read 100 ns into that cycle's phi1.
    """
    instants = np.arange(first_cycle, last_cycle + 1) * CYCLE_S + 100e-9
    return np.rint(np.interp(instants, time, marker) / step_volts).astype(int)


def raw_last_point(path):
    """Every vector's value at the last point of an ngspice ASCII raw file."""
    try:
        lines = open(path).read().splitlines()
    except OSError as err:
        raise WaveformError(f"{path}: cannot read ({err.strerror})") from None
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
        names = [lines[start + index].split()[1] for index in range(count)]
    except (StopIteration, ValueError, IndexError):
        raise WaveformError(f"{path}: not an ASCII raw file") from None
    body = [line for line in lines[values_at:] if line.strip()]
    if not body or len(body) % count:
        raise WaveformError(f"{path}: ends inside a point")
    last = body[-count:]
    try:
        values = [float(last[0].split()[1])] + [float(line) for line in last[1:]]
    except (ValueError, IndexError):
        raise WaveformError(f"{path}: garbled value in the last point") from None
    return dict(zip(names, values))
