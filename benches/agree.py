# ------------------------------------------------------------------------------
# agree.py  -  model against the transistors at 16 codes
# ------------------------------------------------------------------------------
# The agree bench of signoff/dac.toml. The corner's block simulations give
# the model's parameters; benches/agree.sp runs the transistors (schematic,
# with the extracted LSB sub-array, nominal capacitors, DWA off) through the
# same schedule of codes as the model, and both settled outputs are taken
# from the same phi2 ends.

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kabdwa.dct import settled_codes, settled_values  # noqa: E402
from kabdwa.model import ModelError, run_schedule  # noqa: E402
from kabdwa.waveform import LSB_V, WaveformError  # noqa: E402
from model_params import SimulationError, from_environment, simulate  # noqa: E402

# unequal steps, with the LSB sub-array empty and full among them
CODES = (0, 63, 64, 127, 511, 700, 1000, 1536, 1983, 2048, 2560, 2900, 3583, 3968, 4032, 4095)
HOLD = 5
CYCLES = 1 + HOLD * len(CODES)
DECK_STOP_NS = CYCLES * 500 + 20


def code_sources(codes):
    """MCODE and LCODE sources, 10 mV a unit, each code set in the phi1 of
    the cycle before its hold, as benches/inl.sp does."""
    points = {"mcode": ["0 0"], "lcode": ["0 0"]}
    previous = (0, 0)
    for index, code in enumerate(codes):
        start = 200 + 500 * HOLD * index
        units = divmod(code, 64)
        for name, before, after in zip(points, previous, units):
            points[name].append(f"{start}n {before / 100:.2f} {start + 1}n {after / 100:.2f}")
        previous = units
    return "".join(f"v{name} {name} 0 pwl({' '.join(values)})\n" for name, values in points.items())


def schedule(codes):
    return [(1, 0, 1)] + [(HOLD, code, 0) for code in codes]


def main():
    params = from_environment()
    folder = os.environ["SIGNOFF_DIR"]
    deck = open(os.path.join(ROOT, "benches", "agree.sp")).read()
    if f"tran 20n {DECK_STOP_NS}n" not in deck:
        raise SystemExit(f"agree: benches/agree.sp must run {CYCLES} cycles (tran 20n {DECK_STOP_NS}n)")
    with open(os.path.join(folder, "codes.spice"), "w") as stream:
        stream.write(code_sources(CODES))

    try:
        simulate("agree", folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        transistors = settled_codes(os.path.join(folder, "dct.txt"))
        rows = schedule(CODES)
        ends = run_schedule(params, rows)
        codes = [code for cycles, code, _ in rows for _ in range(cycles)]
        model = settled_values(ends[1:], codes[1:], "model schedule")
    except (SimulationError, WaveformError, ModelError, ValueError, OSError) as err:
        raise SystemExit(f"agree: {err}")
    if set(transistors) != set(CODES) or set(model) != set(CODES):
        raise SystemExit(f"agree: codes settled: transistors {sorted(transistors)}, model {sorted(model)}")

    worst = 0.0
    for code in CODES:
        error = (model[code] - transistors[code]) / LSB_V
        worst = max(worst, abs(error))
        print(f"code {code:4d}: transistors {transistors[code] * 1e3:9.4f} mV, "
              f"model {model[code] * 1e3:9.4f} mV, model less transistors {error:+.3f} LSB")
    print(f"error_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
