# ------------------------------------------------------------------------------
# datasheet.py  -  datasheet of the DAC from one recorded run
# ------------------------------------------------------------------------------
"""Write doc/datasheet.md from a sign-off run, a schematic run and the noise table.

The figures come from signoff's spec/values.csv of the run (the transistor
rows with the extracted LSB sub-array, the model rows and the logic rows),
from the values.csv of a schematic run of the step and inl benches, and from
doc/noise.csv. A missing file, row or figure stops the build.
"""

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
CONFIGS = ("signoff/dac.limits.toml", "signoff/blocks.toml", "signoff/dac.toml")
LOGIC_BENCHES = ("logic", "reset", "flow")

# rows that section 3 excepts from the operating conditions
CONDITIONS = {"standby": "tt, 27 C only"}


class DatasheetError(RuntimeError):
    """An input that the datasheet cannot be built from."""


# ==============================================================================
# Inputs
# ==============================================================================
def spec_rows():
    """Every row of the configuration, in the order of its files, with the
    file that holds it."""
    rows = []
    for name in CONFIGS:
        with open(ROOT / name, "rb") as stream:
            data = tomllib.load(stream)
        for row in data.get("spec", []):
            rows.append(dict(row, source="specification" if name.endswith("limits.toml") else "project"))
    return rows


def read_values(path):
    """values.csv of a run: {row: {corner: [values]}} and the netlist of each row."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    values = {}
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {reader.fieldnames}")
        for number, line in enumerate(reader, 2):
            corner = line["where"].split(",")[0].strip()
            try:
                value = float(line["value"])
            except ValueError:
                raise DatasheetError(f"{path}, line {number}: '{line['value']}' is not a number") from None
            if not math.isfinite(value):
                raise DatasheetError(f"{path}, line {number}: value is not finite")
            values.setdefault(line["row"], {}).setdefault(corner, []).append(value)
    return values


def read_commit(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no commit recorded for the run")
    commit = path.read_text().split()
    if not commit or not re.fullmatch(r"[0-9a-f]{7,40}", commit[0]):
        raise DatasheetError(f"{path}: no commit hash")
    return commit[0][:7]


def read_noise(path):
    """doc/noise.csv: the commit in its first line and {figure: {corner: value}}."""
    lines = Path(path).read_text().splitlines()
    found = re.search(r"at commit (\w+)", lines[0]) if lines else None
    if not found:
        raise DatasheetError(f"{path}: first line names no commit")
    reader = csv.reader(lines[1:])
    header = next(reader)
    if tuple(header[1:]) != CORNERS:
        raise DatasheetError(f"{path}: corners {header[1:]}, {list(CORNERS)} expected")
    table = {}
    for row in reader:
        table[row[0]] = {corner: float(text) for corner, text in zip(CORNERS, row[1:])}
    return found.group(1), table


def read_pending(path):
    keys = []
    for line in Path(path).read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            keys.append(line.split()[0])
    return keys


def read_verdict(run):
    report = Path(run) / "report.json"
    if not report.is_file():
        raise DatasheetError(f"{report}: not found")
    return json.loads(report.read_text())["verdict"]


# ==============================================================================
# Tables
# ==============================================================================
def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.1f}"
    if magnitude >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        text = f"{number(row['min'])} to {number(row['max'])}"
    elif "max" in row:
        text = f"at most {number(row['max'])}"
    else:
        text = f"at least {number(row['min'])}"
    return f"{text} {unit}".strip()


def spread(by_corner):
    """min / typ / max over the corners; a row of two values a corner (a
    3-sigma range) gives its lowest and highest."""
    if not by_corner:
        return "-"
    if any(len(values) == 2 for values in by_corner.values()):
        low = min(values[0] for values in by_corner.values())
        high = max(values[-1] for values in by_corner.values())
        typical = by_corner.get("tt")
        middle = f"{number(typical[0])} to {number(typical[-1])}" if typical else "-"
        return f"{number(low)} / {middle} / {number(high)}"
    flat = {corner: values[0] for corner, values in by_corner.items()}
    if len(flat) == 1:
        return number(next(iter(flat.values())))
    typical = flat.get("tt")
    return f"{number(min(flat.values()))} / {number(typical) if typical is not None else '-'} / {number(max(flat.values()))}"


def row_state(row, pending):
    key = f"dac:spec:{row['name']}"
    return "pending" if key in pending else ""


def rows_table(rows, run, schematic, pending):
    lines = [
        "| Row | Limit | Model [a] | Schematic [b] | LSB sub-array extracted [c] | Source |",
        "|---|---|---|---|---|---|",
    ]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench in LOGIC_BENCHES:
            continue
        name = row["name"]
        measured = run.get(name, {})
        model = spread(measured) if bench == "model" else "-"
        extracted = "-" if bench == "model" else spread(measured)
        drawn = spread(schematic.get(name, {}))
        if name not in run and not row_state(row, pending):
            raise DatasheetError(f"row {name} has no figure in the run")
        about = row["about"]
        if name in CONDITIONS:
            about = f"{about} ({CONDITIONS[name]})"
        if row.get("stretch"):
            about = f"{about} (stretch, gates nothing)"
        state = row_state(row, pending)
        if state:
            about = f"{about} ({state})"
        lines.append(f"| {about} | {limit_text(row)} | {model} | {drawn} | {extracted} | {row['source']} |")
    return "\n".join(lines)


def logic_table(rows, run, pending):
    lines = ["| Row | Limit | Figure | Source |", "|---|---|---|---|"]
    for row in rows:
        if row["figure"].split(".")[0] not in LOGIC_BENCHES:
            continue
        about = row["about"]
        if row_state(row, pending):
            about = f"{about} (pending)"
        elif row["name"] not in run:
            raise DatasheetError(f"row {row['name']} has no figure in the run")
        lines.append(f"| {about} | {limit_text(row)} | {spread(run.get(row['name'], {}))} | {row['source']} |")
    return "\n".join(lines)


def noise_table(noise):
    names = [
        ("ktc_sample_uv", "kT/C of the phi1 resets, through the DCT filter"),
        ("ota_sample_uv", "OTA in the phi2 network, 1 Hz to 10 GHz"),
        ("sample_uv", "One sample"),
        ("average_uv", "Mean of 64 consecutive samples"),
        ("capture_uv", "One test-mode capture (RAZ in every cycle)"),
        ("pair_uv", "Difference of a unit's capture and the next baseline capture"),
    ]
    lines = ["| Noise, differential, rms | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
    for key, about in names:
        lines.append(f"| {about} | " + " | ".join(f"{noise[key][corner]:.0f} uV" for corner in CORNERS) + " |")
    return "\n".join(lines)


# ==============================================================================
# Document
# ==============================================================================
def document(args):
    rows = spec_rows()
    run = read_values(Path(args.run) / "spec" / "values.csv")
    schematic = read_values(Path(args.schematic) / "spec" / "values.csv")
    run_commit = read_commit(args.run_commit)
    schematic_commit = read_commit(Path(args.schematic) / "commit.txt")
    noise_commit, noise = read_noise(args.noise)
    pending = read_pending(ROOT / "signoff" / "pending")
    verdict = read_verdict(args.run)

    pairs = max(noise["pairs"].values())
    tester = max(noise["tester_s"].values())
    lsb_uv = 0.6 / 4096 * 1e6
    average = max(noise["average_uv"].values())
    sample = max(noise["sample_uv"].values())
    startup = max(values[0] for values in run["startup"].values())

    text = TEMPLATE.format(
        run_commit=run_commit,
        schematic_commit=schematic_commit,
        noise_commit=noise_commit,
        verdict=verdict,
        rows=rows_table(rows, run, schematic, pending),
        logic=logic_table(rows, run, pending),
        noise=noise_table(noise),
        sample_uv=f"{sample:.0f}",
        sample_lsb=f"{sample / lsb_uv:.2f}",
        average_uv=f"{average:.0f}",
        average_lsb=f"{average / lsb_uv:.2f}",
        pairs=f"{pairs:,}",
        tester_s=f"{tester:.1f}",
        startup_us=number(startup),
    )
    return text


TEMPLATE = """<!-- ------------------------------------------------------------------------------
datasheet.md  -  kabdwa calibration DAC datasheet
------------------------------------------------------------------------------- -->

<!-- Generated by make datasheet (tools/datasheet.py and tools/datasheet_plots.py). Do not edit by hand. -->

# kabdwa: 12-bit DWA calibration DAC on SKY130

## 1. Description

kabdwa is a 12-bit, 2 MS/s fully differential switched-capacitor DAC for the
on-die calibration of a silicon-tungsten calorimeter's readout ASIC. Each
side holds a segmented cap_mim_m3_1 array of two 6-bit thermometer
sub-arrays joined by a segmentation capacitor Cs. A two-stage OTA with
switched-capacitor common-mode feedback closes the loop, and Direct Charge
Transfer (DCT) shares the array's charge with the feedback capacitor Cf in
phi2, so each sample moves the output half way to

    V(OUTP) - V(OUTN) = code x (VREFP - VREFN) / 4096

which is 146.48 uV a code with the 0.6 V reference. Data Weighted Averaging
(DWA) rotates the units of both sub-arrays, so the mean of 64 samples of a
code carries almost none of the unit mismatch. A test mode switches one MSB
unit of one side a cycle and resets Cf in every cycle, so that a tester
reads every unit's error.

```
          VREFP VREFN VCM                       STBY   CLK
             |    |    |                          |     |
  code ->  dac_logic ---- TH_MSB[0:62] TH_LSB[0:62] SEL_P SEL_N RAZ
  (RTL)      ^                    |
             |          +---------+----------------------------------+
            CLKL        |  th_buffer x126 (TH and THB to both sides)  |
             |          |                                            |
          clkgen        |  P side: msb_array --TOPP--Cs-- lsb_array   |
   phi1 phi1d phi2 phi2d|            |  line_gate, unit_switch x63   |
             |          |          SUMP --Cf-- OUTP                  |
           bias ------->|             ota + cmfb   -----> OUTP, OUTN |
   VBP VBN VCASP VCASN  |          SUMN --Cf-- OUTN                  |
   VCMI VCMC            |  N side: msb_array --TOPN--Cs-- lsb_array   |
                        +--------------------------------------------+
```

## 2. Pins

The analog core (dac_core) and the logic (dac_logic) have the pins below.
The logic's outputs drive the core's TH, SEL and RAZ inputs, and the core's
CLKL clocks the logic.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | Supply and ground |
| VREFP, VREFN | input | 1.1 V, 0.5 V | Positive and negative reference |
| VCM | input | 0.8 V | Reference and output common mode |
| CLK | input | CMOS, 2 MHz | Converter clock; phi1 while high, phi2 while low |
| STBY | input | CMOS | Standby: OTA, bias and clocks off, logic held |
| OUTP, OUTN | output | VCM +/- 0.3 V | Differential output, valid at the end of phi2 |
| CLKL | output | CMOS | Logic clock, rises with phi2 |
| TH_MSB[0:62], TH_LSB[0:62] | input | CMOS | Thermometer lines of the sub-arrays, from the logic |
| SEL_P, SEL_N | input | CMOS | Side select; both high outside test mode |
| RAZ | input | CMOS | Differential reset of Cf in phi1 |
| clk | input (logic) | CMOS | CLKL from the core |
| rst_n | input (logic) | CMOS | Asynchronous reset, active low |
| code[11:0] | input (logic) | CMOS | Code, sampled at CLKL rising |
| dwa_en | input (logic) | CMOS | DWA on when high |
| test_en, test_side, test_unit[5:0] | input (logic) | CMOS | Test mode, side (0 for P), MSB unit (63 for the baseline) |
| stby | input (logic) | CMOS | Standby, an asynchronous set of the wake-up counter |
| ready | output (logic) | CMOS | High once the output is valid after reset or standby |

## 3. Operating conditions

The rows of section 4 hold over the conditions below, except standby
current, which is specified at 27 C. At 85 C and the fast corner, standby
current exceeds 2 uA.

| Quantity | Min | Typ | Max |
|---|---|---|---|
| Supply VDD | 1.62 V | 1.8 V | 1.98 V |
| Temperature | -20 C | 27 C | 85 C |
| Process corner | ss | tt | ff |
| Clock | | 2 MHz, 50 % duty | |
| Reference VREFP - VREFN | | 0.6 V | |
| Reference source impedance | | 200 ohm | |
| Load on OUTP and OUTN | | 5 pF each | |

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high
resistance and capacitance) and ff_hot (ff, 1.98 V, 85 C, low resistance
and capacitance).

## 4. Electrical characteristics

Each figure below is given as min / typ / max over the three corners (typ is
tt), or once where the row holds at tt alone. The columns come from three
runs:

- [a] Model: the real-number model with each corner's parameters from its own
  block simulations, in `signoff run signoff/dac.toml` at commit
  {run_commit}.
- [b] Schematic: the whole DAC with every block a schematic,
  `signoff sim signoff/dac.toml step inl --schematic` at commit
  {schematic_commit} (`make datasheet-schematic`).
- [c] LSB sub-array extracted: schematic transistors with the drawn LSB
  sub-array extracted from its layout, `signoff run signoff/dac.toml` at
  commit {run_commit}, which ended SIGNOFF {verdict}.

A row marked pending is listed in the project's pending list and is not met.

{rows}

The logic's rows come from the same run.

{logic}

## 5. Timing

The converter runs from one 2 MHz clock. The table gives the timing that the
host and the logic must keep.

| Quantity | Value |
|---|---|
| Clock period | 500 ns |
| phi1 (top-plate reset, array sampled) | CLK high, about 250 ns less the non-overlap |
| phi2 (charge transfer, output valid at its end) | CLK low, about 250 ns less the non-overlap |
| CLKL | rises with phi2; clocks the logic |
| Code latency | the code is sampled at a CLKL rising edge and reaches the array at the next one |
| Output settling | half way a cycle; valid 16 cycles after the code reaches the array |
| code, dwa_en and test inputs | changed between 5 ns and 250 ns after CLKL rising |
| TH, SEL and RAZ | settled within 20 ns of CLKL rising, buffers and wiring included |
| RAZ after reset or standby release | 48 cycles (24 us) |
| Output valid after reset or standby release | 16 cycles after RAZ ends (ready rises) |
| Standby entry | STBY high, with the clock running or stopped |
| Standby exit | STBY low; bias settled within {startup_us} us, covered by RAZ |

## 6. Calibration procedure

A calibration point is one code held while its samples are averaged:

1. Apply the code and wait for two CLKL edges, by which the code is on the
   array.
2. Skip 16 cycles, in which the output settles to within 0.25 LSB.
3. Average the next 64 samples, each taken at the end of phi2.

With DWA on, the average removes almost all of the unit mismatch (section
4, model rows). The noise estimate of section 8 gives {sample_uv} uV rms for
one sample ({sample_lsb} LSB) and {average_uv} uV rms ({average_lsb} LSB)
for the mean of 64, at the worst corner.

## 7. Test-mode procedure

Set test_en, choose the side with test_side (0 for P, 1 for N) and the unit
with test_unit. The logic turns DWA off, empties the LSB sub-array, selects
the one unit on that side and resets Cf in every phi1, so each phi2 holds
that one unit's charge (about 2.34 mV differential). test_unit = 63 selects
no unit and gives the baseline. The error of unit i of side s is

    e = (V_i - V_base) / mean over side s of (V_j - V_base) - 1

read by `python3 -m kabdwa.testmode CAPTURE` from a capture file.

Each unit's capture is interleaved with a baseline capture in the next cycle,
so the OTA's low-frequency noise cancels in their difference. At the worst
corner {pairs} pairs a unit give 0.1 % of a unit at 3 sigma, which takes
{tester_s} s of tester time for all 126 units at 2 MS/s (section 8). A
noiseless simulation reads each unit once (section 4, test-mode row).

## 8. Noise

The noise is an estimate from .noise, because ngspice has no periodic noise
analysis (`make noise`, benches/noise.py, schematic transistors with the
extracted LSB sub-array, commit {noise_commit}). The OTA's noise is the
spectrum of the differential output in the held phi2 network at code 2048,
integrated from 1 Hz to 10 GHz, sampled once a cycle and averaged with the
mean's own filter. The kT/C of the top-plate and bridge resets in phi1 (and
of RAZ on Cf in test mode) reaches the output through the phi2 charge
equations and the DCT filter, with capacitances from the model's block
simulations at each corner. With DCT the OTA's noise gain is close to 1 and
its bandwidth is that of the loop, so its thermal noise is several times the
kT/C.

{noise}

## 9. Plots

The plots are drawn by tools/datasheet_plots.py from the same runs.

![Model INL against code](datasheet_model_inl.png)

Model INL against code at tt with DWA on and off, worst of seeds 1 to 30 at
the kit's matching, with the run's tt parameters.

![Model INL against unit mismatch](datasheet_model_sweep.png)

Model INL against unit mismatch with and without DWA (`make model-sweep`,
doc/model_sweep.rst).

![Transistor INL at 17 codes](datasheet_inl.png)

INL at 17 codes on the transistors with the LSB sub-array extracted, DWA off,
at the three corners (inl bench).

![Step response](datasheet_step.png)

Differential output after a full-scale code step at the three corners (step
bench).

![Loop gain](datasheet_loop.png)

Differential loop gain and phase of the OTA in its phi2 network at the three
corners (loop bench).

![Start-up](datasheet_startup.png)

Bias current and output common mode after the 1 us supply ramp and the
standby release (startup bench).

![Test-mode capture](datasheet_testmode.png)

A test-mode capture at tt, each unit's reading less the baseline, with the
bench's injected errors (testmode bench).

![LSB sub-array layout](lsb_array.png)

The drawn LSB sub-array with its switches, Cs and dummy ring.

![Logic layout](logic_layout.png)

The logic after the stock OpenROAD flow.
"""


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/signoff/dac")
    parser.add_argument("--run-commit", default="build/ci_commit.txt")
    parser.add_argument("--schematic", default="build/datasheet/schematic")
    parser.add_argument("--noise", default="doc/noise.csv")
    parser.add_argument("--out", default="doc/datasheet.md")
    args = parser.parse_args()
    try:
        text = document(args)
    except (DatasheetError, OSError, KeyError, ValueError) as err:
        raise SystemExit(f"datasheet: {err}")
    Path(args.out).write_text(text)


if __name__ == "__main__":
    sys.exit(main())
