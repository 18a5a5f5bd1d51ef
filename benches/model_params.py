# ------------------------------------------------------------------------------
# model_params.py  -  model parameters from block simulations
# ------------------------------------------------------------------------------
"""Simulate the blocks at the corner and write the model's parameter file.

Runs benches/model_ota.sp and benches/model_caps.sp with signoff's header and
netlist ($SIGNOFF_HEADER, $SIGNOFF_NETLIST) in $SIGNOFF_DIR, prints every
parameter with the block it came from, and writes model.params there.
"""

import math
import os
import re
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from kabdwa.waveform import read_wrdata  # noqa: E402

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
setcs sourcepath = ( $sourcepath '{root}' )
"""
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
ERROR = re.compile(r"^(error|.*\berror:)", re.I | re.M)

# kit's MIM matching: sw_mm_cmim of sky130_fd_pr__cap_mim_m3_1, relative
# sigma x sqrt(area in um2), with each side grown by 0.15 um at tt
MIM_MISMATCH = 4.7e-3
MIM_GROWTH_UM = 0.15
UNIT_UM = (5.0, 5.0)
CF_PLATE_UM = (20.45, 20.45)
CF_PLATES = 4
CS_WIDTH_UM = 5.0


class SimulationError(RuntimeError):
    """A block simulation that failed or printed no usable figure."""


def mim_sigma(width_um, length_um, plates=1):
    area = (width_um + MIM_GROWTH_UM) * (length_um + MIM_GROWTH_UM)
    return MIM_MISMATCH / math.sqrt(area * plates)


def cs_length_um():
    """Length of Cs as the LSB sub-array's schematic draws it."""
    text = open(os.path.join(ROOT, "spice", "lsb_array.spice")).read()
    found = re.search(r"^xcs\s+\S+\s+\S+\s+sky130_fd_pr__cap_mim_m3_1\s+w=(\S+)\s+l=(\S+)", text, re.M)
    if not found:
        raise SimulationError("spice/lsb_array.spice: no Cs instance (xcs) found")
    return float(found.group(2))


def simulate(name, folder, header, netlist, params=None):
    """Run benches/NAME.sp with the corner's header and cells; its figures."""
    body = open(os.path.join(ROOT, "benches", f"{name}.sp")).read().split("\n")
    lines = [body[0], f".include {header}", f".include {netlist}"]
    lines += [f".param {key}={value!r}" for key, value in (params or {}).items()]
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as stream:
        stream.write("\n".join(lines + body[1:]))
    with open(os.path.join(folder, ".spiceinit"), "w") as stream:
        stream.write(SPICEINIT.format(root=ROOT))

    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as stream:
        stream.write(log)
    if result.returncode != 0 or ERROR.search(log):
        raise SimulationError(f"{name}: ngspice failed, see {name}.log")
    figures = {}
    for key, value in FIGURE.findall(log):
        try:
            figures[key] = float(value)
        except ValueError:
            raise SimulationError(f"{name}: figure {key} is not a number ({value})") from None
        if not math.isfinite(figures[key]):
            raise SimulationError(f"{name}: figure {key} is not finite")
    return figures


def needed(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{source}: no {', '.join(missing)} printed")
    return [figures[name] for name in names]


def secant_gain(a_zero, a_middle, a_full, full_scale=0.6):
    """Gain that gives the OTA's input at full scale, from its gain at 0, half and full scale.

    The input that holds the output at V is the integral of dv / A(v) from 0
    to V, taken by Simpson's rule over the three points.
    """
    for gain in (a_zero, a_middle, a_full):
        if gain <= 0:
            raise SimulationError(f"model_ota: gain {gain:.4g} is not positive")
    vin = full_scale / 6.0 * (1.0 / a_zero + 4.0 / a_middle + 1.0 / a_full)
    return full_scale / vin


def step_readings(path):
    """Charges a volt and bridge swings of the steps of model_caps.sp."""
    time, columns = read_wrdata(path, ["qtop", "qsum", "bridge"])
    if time[-1] < 1090e-9:
        raise SimulationError(f"{path}: ends at {time[-1] * 1e9:.0f} ns, before the last reading at 1090 ns")

    def at(name, nanoseconds):
        return float(np.interp(nanoseconds * 1e-9, time, columns[name]))

    def step(name, begin, end, volts, scale=1e-12):
        return (at(name, end) - at(name, begin)) * scale / volts

    return {
        "w_msb": step("qtop", 190, 290, 0.3),
        "w_lsb": step("qtop", 290, 390, 0.3),
        "w_out": step("qtop", 590, 790, 0.3),
        "y_top": -step("qtop", 790, 990, 0.1),
        "w_f": step("qsum", 590, 790, 0.3),
        "y_sum": -step("qsum", 990, 1090, 0.1),
        "r_lsb": step("bridge", 290, 390, 0.3, scale=1.0),
        "r_top": step("bridge", 790, 990, 0.1, scale=1.0),
    }


def array_capacitances(readings, c_input):
    """The model's capacitances from the readings of model_caps.sp.

    The LSB sub-array's four (c_lsb, c_term, Cs, c_p) are chosen so that the
    model's bridge gives the measured charge into TOP a volt for the 63 units
    and for every bottom plate, and the measured swings of the bridge. A
    direct coupling from an LSB bottom plate to TOP, which the drawn block has,
    is then carried by the unit's weight, where it acts.
    """
    names = ["w_msb", "w_lsb", "w_out", "y_top", "w_f", "y_sum", "r_lsb", "r_top"]
    for name in names:
        if readings[name] <= 0:
            raise SimulationError(f"model_caps: {name} is not positive ({readings[name]:.4e})")
    w_msb, w_lsb, w_out, y_top, w_f, y_sum, r_lsb, r_top = (readings[name] for name in names)

    c_lsb = w_lsb / (63 * r_top)
    bridge = 63 * c_lsb / r_lsb
    c_s = r_top * bridge
    c_term = (w_out - w_msb) / r_top - 63 * c_lsb
    values = {
        "c_msb": w_msb / 63,
        "c_lsb": c_lsb,
        "c_term": c_term,
        "c_s": c_s,
        "c_p": bridge - c_s - 63 * c_lsb - c_term,
        "c_f": w_f,
        "c_top": y_top - w_msb - c_s * (bridge - c_s) / bridge,
        "c_sum": y_sum - w_f + c_input,
    }
    for name, value in values.items():
        if value <= 0:
            raise SimulationError(f"model_caps: {name} comes out at {value:.4e} F")
    return values


SCALE = {"t": 1e12, "g": 1e9, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def spice_number(text):
    """A SPICE number, with its scale suffix; letters after the suffix (a unit) are ignored."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)", text.lower())
    if not found:
        raise ValueError(f"'{text}' is not a number")
    number, letters = float(found.group(1)), found.group(2)
    if letters.startswith("meg"):
        return number * 1e6
    if not letters:
        return number
    if letters[0] not in SCALE:
        raise ValueError(f"'{text}' has no scale that SPICE knows")
    return number * SCALE[letters[0]]


def lsb_shape(netlist, c_lsb, r_top):
    """Each LSB unit's capacitance as a multiple of c_lsb, from the wiring of
    the simulated lsb_array.

    The units' MIMs are equal; their wiring is not. A unit weighs its MIM and
    its bottom plate's coupling to the bridge, through the bridge's divider
    r_top, plus any direct coupling of its bottom plate to TOP. The coupling
    capacitors are read from the netlist that the benches simulate (the
    extracted block, or the schematic, which has none).
    """
    text = open(netlist).read()
    begin = re.search(r"^\.subckt\s+lsb_array\b", text, re.M | re.I)
    if not begin:
        raise SimulationError(f"{netlist}: no lsb_array subcircuit")
    end = re.search(r"^\.ends\b", text[begin.end():], re.M | re.I)
    if not end:
        raise SimulationError(f"{netlist}: lsb_array has no .ends")
    body = text[begin.end():begin.end() + end.start()]

    bridge = [0.0] * 63
    top = [0.0] * 63
    for line in body.splitlines():
        fields = line.split()
        if len(fields) < 4 or not fields[0].lower().startswith("c"):
            continue
        for node, other in ((fields[1].lower(), fields[2].lower()), (fields[2].lower(), fields[1].lower())):
            unit = re.fullmatch(r"b(\d+)", node)
            if not unit or int(unit.group(1)) >= 63:
                continue
            if other == "br":
                bridge[int(unit.group(1))] += spice_number(fields[3])
            elif other == "top":
                top[int(unit.group(1))] += spice_number(fields[3])
    mean_bridge = sum(bridge) / 63
    mean_top = sum(top) / 63
    return [1.0 + ((bridge[unit] - mean_bridge) + (top[unit] - mean_top) / r_top) / c_lsb for unit in range(63)]


def corner_params(folder, header, netlist, corner):
    """Parameters of the model at one corner, from its block simulations."""
    ota = simulate("model_ota", folder, header, netlist)
    vcmi, c_input, held, v_os, out_middle, out_full = needed(
        ota, ["vcmi", "c_input", "phi2_held", "v_os", "out_0p3", "out_0p6"], "model_ota")
    if held != 1:
        raise SimulationError("model_ota: the clock generator is not held in phi2")
    if abs(out_middle - 0.3) > 1e-3 or abs(out_full - 0.6) > 1e-3:
        raise SimulationError(f"model_ota: the servo held the output at {out_middle:.4f} and {out_full:.4f} V")
    a_dc = secant_gain(*needed(ota, ["a_0", "a_0p3", "a_0p6"], "model_ota"))

    simulate("model_caps", folder, header, netlist, {"vcmi": vcmi})
    readings = step_readings(os.path.join(folder, "caps.txt"))
    values = array_capacitances(readings, c_input)
    shape = lsb_shape(netlist, values["c_lsb"], readings["r_top"])

    sigma_unit = mim_sigma(*UNIT_UM)
    return [
        ("vrefp", corner["vrefp"], "corner"),
        ("vrefn", corner["vrefn"], "corner"),
        ("vcm", corner["vcm"], "corner"),
        ("vcmi", vcmi, "bias, operating point in the phi2 network"),
        ("c_msb", values["c_msb"], "msb_array, MIM and wire load"),
        ("c_lsb", values["c_lsb"], "lsb_array"),
        ("c_term", values["c_term"], "lsb_array, terminating unit and couplings that move with OUT"),
        ("c_s", values["c_s"], "lsb_array"),
        ("c_p", values["c_p"], "lsb_array, bridge to nodes that hold still"),
        ("c_f", values["c_f"], "cf_array"),
        ("c_top", values["c_top"], "msb_array and lsb_array, top-node parasitics"),
        ("c_sum", values["c_sum"], "cf_array, wiring and the OTA's input device"),
        ("a_dc", a_dc, "ota in the phi2 network, secant gain at 0.6 V of output"),
        ("v_os", v_os, "ota in the phi2 network"),
        ("sigma_unit", sigma_unit, "kit MIM matching, 5 x 5 um unit"),
        ("sigma_s", mim_sigma(CS_WIDTH_UM, cs_length_um()), "kit MIM matching, Cs"),
        ("sigma_f", mim_sigma(*CF_PLATE_UM, plates=CF_PLATES), "kit MIM matching, four Cf plates"),
    ] + [(f"lsb{unit}", value, "lsb_array wiring") for unit, value in enumerate(shape)]


def write_params(path, rows, title):
    with open(path, "w") as stream:
        stream.write(f"# {title}\n")
        for name, value, _ in rows:
            stream.write(f"{name} {value:.10g}\n")


def signoff_environment(program):
    """signoff's run folder, netlist and corner, from the SIGNOFF_* variables of a command bench."""
    try:
        return {
            "folder": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "corner": {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vrefp", "vrefn", "vcm")},
            "name": os.environ["SIGNOFF_CORNER"],
            "celsius": float(os.environ["SIGNOFF_TEMP"]),
        }
    except KeyError as err:
        raise SystemExit(f"{program}: {err.args[0]} is not set")


def from_environment():
    """Parameters at signoff's corner, written to $SIGNOFF_DIR/model.params; their path."""
    run = signoff_environment("model_params")
    try:
        rows = corner_params(run["folder"], run["header"], run["netlist"], run["corner"])
    except (SimulationError, OSError, ValueError) as err:
        raise SystemExit(f"model_params: {err}")
    for key, value, source in rows:
        print(f"parameter {key:<10s} {value: .6e}  ({source})")
    path = os.path.join(run["folder"], "model.params")
    write_params(path, rows, f"model parameters at {run['name']}, written by benches/model_params.py")
    return path


if __name__ == "__main__":
    from_environment()
