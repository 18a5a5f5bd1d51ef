# ------------------------------------------------------------------------------
# noise.py  -  noise estimate of one sample, an average and a capture
# ------------------------------------------------------------------------------
# The noise bench of signoff/noise.toml, run by make noise. It is an
# estimate from .noise, because ngspice has no periodic noise analysis: the
# OTA's spectrum comes from benches/noise.sp, and the kT/C of the phi1
# resets is carried to the output by the capacitances that the model's own
# block simulations give at the corner. The OTA's noise is taken as read at
# the end of phi2 and not carried into the next cycle; with DCT its noise
# gain is close to 1 and the charge that it leaves on Cf is that of the
# summing node's parasitic alone. In test mode RAZ clears Cf every cycle, so
# captures are independent but for the OTA's low-frequency noise, which a
# unit's capture interleaved with the baseline's cancels.

import math
import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from kabdwa.noise import (  # noqa: E402
    BOLTZMANN,
    CYCLE_S,
    NoiseError,
    capture_count,
    difference_variance,
    filtered_average_variance,
    filtered_variance,
    kelvin,
    output_gains,
    reset_charges,
    sampled_average_variance,
    spectrum_variance,
)
from kabdwa.waveform import WaveformError, read_wrdata  # noqa: E402
from model_params import SimulationError, corner_params, needed, signoff_environment, simulate  # noqa: E402

AVERAGE = 64
UNITS = 126


def estimate(folder, header, netlist, corner, celsius):
    rows = corner_params(folder, header, netlist, corner)
    value = {name: number for name, number, _ in rows}
    ota = simulate("noise", folder, header, netlist)
    held, out_cm_mv, total_uv = needed(ota, ["phi2_held", "out_cm_mv", "total_uv"], "noise")
    if held != 1:
        raise SimulationError("noise: the clock generator is not held in phi2")
    if abs(out_cm_mv) > 5:
        raise SimulationError(f"noise: output common mode {out_cm_mv:.2f} mV from VCM")
    frequency, columns = read_wrdata(os.path.join(folder, "noise.txt"), ["density"])

    capacitances = [value[name] for name in ("c_msb", "c_lsb", "c_term", "c_s", "c_p")]
    k_sum, k_bridge, pole = output_gains(*capacitances, value["c_f"])
    top, bridge = reset_charges(*capacitances, value["c_top"], celsius)
    raz = BOLTZMANN * kelvin(celsius) * (value["c_f"] + value["c_sum"])

    # both sides, each with its own resets
    step = 2 * (top * k_sum ** 2 + bridge * k_bridge ** 2)
    ota = spectrum_variance(frequency, columns["density"])
    ota_average = sampled_average_variance(frequency, columns["density"], AVERAGE)
    sample = filtered_variance(step, pole) + ota
    average = filtered_average_variance(step, pole, AVERAGE) + ota_average
    reset = step + 2 * raz * k_sum ** 2
    capture = reset + ota
    pair = 2 * reset + difference_variance(frequency, columns["density"])
    unit_step = value["c_msb"] * (value["vrefp"] - value["vcm"]) * k_sum
    pairs = capture_count(math.sqrt(pair), unit_step)

    return [
        ("pole", pole, "DCT filter pole, Cf over the phi2 divider"),
        ("ktc_step_uv", math.sqrt(step) * 1e6, "kT/C of the top and bridge resets, one phi2, both sides"),
        ("ktc_sample_uv", math.sqrt(filtered_variance(step, pole)) * 1e6, "kT/C through the DCT filter"),
        ("ota_sample_uv", math.sqrt(ota) * 1e6, "OTA in the phi2 network, 1 Hz to 10 GHz"),
        ("ota_total_uv", total_uv, "ngspice's onoise_total, for comparison"),
        ("sample_uv", math.sqrt(sample) * 1e6, "one sample"),
        ("average_uv", math.sqrt(average) * 1e6, f"mean of {AVERAGE} consecutive samples"),
        ("capture_uv", math.sqrt(capture) * 1e6, "one test-mode capture, RAZ's kT/C on Cf included"),
        ("unit_step_mv", unit_step * 1e3, "test-mode step of one MSB unit"),
        ("pair_uv", math.sqrt(pair) * 1e6, "difference of a unit's capture and the next baseline capture"),
        ("pairs", pairs, "pairs a unit for 0.1 % of a unit at 3 sigma"),
        ("tester_s", pairs * 2 * UNITS * CYCLE_S, f"tester time for {UNITS} units, two cycles a pair"),
    ]


def main():
    run = signoff_environment("noise")
    try:
        figures = estimate(run["folder"], run["header"], run["netlist"], run["corner"], run["celsius"])
    except (SimulationError, NoiseError, WaveformError, OSError, ValueError) as err:
        raise SystemExit(f"noise: {err}")
    for name, number, about in figures:
        print(f"# {name}: {about}")
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
