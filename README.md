<!-- ------------------------------------------------------------------------------
README.md  -  kabdwa calibration DAC
------------------------------------------------------------------------------- -->

# kabdwa: 12-bit DWA calibration DAC on SKY130

kabdwa is the on-die calibration DAC of a silicon-tungsten calorimeter readout
ASIC. It is a 12-bit, 2 MS/s fully differential switched-capacitor DAC on
SKY130 with segmented MIM arrays, Direct Charge Transfer (DCT), a two-stage
OTA and Data Weighted Averaging (DWA). A test mode reads the error of every
MSB unit capacitor, one capacitor a cycle, for the production tester.

Each side holds an MSB sub-array of 63 units and an LSB sub-array of 63 units
plus a terminating unit, joined by the segmentation capacitor Cs. In phi1 the
bottom plates are charged to VREFP or VREFN (selected units) or to VCM; in
phi2 the array is placed in parallel with Cf = 64 Cu across the OTA, so each
sample moves the output half way to

    V(OUTP) - V(OUTN) = code x 0.6 V / 4096,   1 LSB = 146.48 uV

The logic keeps one DWA pointer and thermometer encoder per sub-array and is
clocked by CLKL, which rises with phi2.

## Block diagram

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

## Results

The DAC benches simulate schematic transistors with the drawn LSB sub-array
extracted from its layout. Every figure in the first table comes from one
`.ci/run` on a clean clone of commit d41511b (`signoff run
signoff/dac.toml`, which ended SIGNOFF OPEN with every transistor row met
and its fault caught), but for the two schematic rows. The specification
holds settling and INL on extracted transistors, so both are also given on
the schematic alone (`signoff sim signoff/dac.toml BENCH --corner C
--schematic`): INL at commit d41511b, settling at commit 8f1b63e, with the
rebuilt OTA but before its RAZ join was widened, which the step bench does
not exercise.

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Settling after a full-scale step (0.5 LSB), LSB sub-array extracted | 0.201 LSB | 0.285 LSB | 0.015 LSB | step |
| Settling, schematic | 0.199 LSB | 0.279 LSB | 0.012 LSB | step |
| INL at 17 codes, DWA off (1.5 LSB), LSB sub-array extracted | 0.150 LSB | 0.130 LSB | 0.187 LSB | inl |
| INL, schematic | 0.518 LSB | 0.526 LSB | 0.510 LSB | inl |
| Offset at mid-code, mean and 3 sigma of 30 samples (15 mV) | -6.9 to +7.2 mV | -12.7 to +6.4 mV | -6.9 to +7.1 mV | offset |
| Whole DAC from power-up, logic acting (8 LSB) | 0.123 LSB | 0.089 LSB | 0.193 LSB | run |
| Output common mode at ready, from its final value | 2.8 mV | 2.2 mV | 1.1 mV | run |
| Supply power in conversion (run bench) | 1.22 mW | 0.83 mW | 1.90 mW | run |
| Power at 2 MS/s (4 mW, tt) | 1.25 mW | | | power |
| Standby current (2 uA, tt) | 0.025 uA | | | standby |
| Test-mode recovery (0.1 % of a unit, tt) | 0.0045 % | | | testmode |
| Loop phase margin (60 deg) | 83.7 deg | 88.9 deg | 79.5 deg | loop |
| Common-mode loop phase margin (45 deg) | 116.3 deg | 114.5 deg | 116.6 deg | loop |
| DC loop gain (80 dB budget) | 91.6 dB | 94.5 dB | 87.2 dB | loop |
| OTA's smallest saturation margin | 150 mV | 127 mV | 159 mV | loop |
| Start-up of bias, first-stage and output common mode (20 us) | 3.0 us | 5.0 us | 2.5 us | startup |
| Clock phases' break before make (0.1 ns) | 0.39 ns | 0.80 ns | 0.21 ns | clkgen |

Cs is sized for the extracted bridge parasitic of about 62 fF, against an
extracted MSB unit cell drawn in the same grid (design notes 4.8). The
schematic sub-array lacks that wiring, so the schematic INL is the larger of
the two.
At ss_cold the offset has a mean of -3.2 mV and a sigma of 3.2 mV, against
0.2 mV and 2.3 mV at tt. The inl, run, testmode, start-up, power and
standby benches run with a charge floor of 1e-12 C on ngspice's time step;
against runs at 1e-15 C, the INL and run figures carry about 0.1 LSB of
numerical scatter at any floor (design notes 1.11).

Outside CI, the testmode bench read 0.0142 % at ss_cold, where it had read
2.15 % before the RAZ join was widened, and 0.0031 % at ff_hot (`signoff
sim`, commit d41511b, `doc/crossings.rst`). Over three mismatch seeds at tt
it read 0.0011 % at worst (`make testmode-mismatch`, commit d41511b).

The drawn LSB sub-array has its own sign-off, `signoff run
signoff/lsb_array.toml`, which passed in the same `.ci/run`: zero DRC errors
in the kit's KLayout deck and Magic's rules, an LVS match, capacitance
extraction, its segment row (the full sub-array's weight against 63/64 of
an MSB unit, in LSB of the DAC) within 0.1 LSB at every corner against the
0.5 LSB allowed, and its layout fault caught.

![LSB sub-array layout](doc/lsb_array.png)

Rows that are not met at every corner, and parts not built yet, are listed in
`signoff/pending`, which CI prints. The output is valid 16 cycles after RAZ
ends and 16 cycles after a new code reaches the array; an average of
samples starts then, because each sample moves the output only half way.

The short benches were also run at six crossings of the specification's
ranges, and the testmode bench at ss_cold and ff_hot and with mismatch on;
`doc/crossings.rst` gives those runs.

Test-mode captures are read by `python3 -m kabdwa.testmode CAPTURE`. In a
noiseless simulation one capture a unit recovers its error; on silicon the
kT/C noise of about 49 uV differential a capture needs about 4,000 averaged
captures a unit for 0.1 % at 3 sigma on one unit, and about 7,900 for the
worst of all 126 units to stay within 0.1 % (extractor tests with 49 uV of
added noise, fixed seed).

## Set-up and use

Two commands set everything up on a fresh machine of this kind (Debian with
ngspice, Icarus Verilog, Verilator 5, Yosys, the SKY130 kit under
`$PDK_ROOT` and the `signoff` command). The first runs the main job, the whole DAC converting
from power-up at the typical corner; the second runs the tests that CI runs.

    make setup run
    make setup test

`make setup` installs the Python packages (pytest, NumPy and gdstk from
PyPI). `make all` builds the logic's co-simulation view, its standard-cell
netlist, the real-number model's Verilator binary in `build/model/` and the
GDS files of the LSB sub-array and the MSB unit cell in `build/layout/`;
`make layout-picture` renders `doc/lsb_array.png` from the sub-array's GDS. `make tables
sizes` and `make switch-sizes` print the device sizes from gm/ID and switch
tables.

Two targets run benches outside CI: `make crossings` runs the short benches
at the crossing corners of `signoff/crossings.toml`, and
`make testmode-mismatch` runs the testmode bench at tt with mismatch on for
three seeds (`MISMATCH_JOBS=3` runs them side by side).

## Real-number model

`model/dac_model.sv` takes the digital inputs of dac_core and gives OUTP and
OUTN as real voltages at the end of each phi2. In every cycle it solves the
bridge-node and top-node charge equations of each side and the OTA's gain,
offset and output common mode, in the notation of section II.B of the
reference paper. Cf keeps its charge from one phi2 to the next, which is the
DCT filter, and RAZ clears its differential part. Every unit of both sides,
Cs and Cf carries its own capacitance. Errors are drawn from a named seed
(splitmix64 and Box-Muller, the same numbers in Icarus and Verilator), read
from the output of `python3 -m kabdwa.testmode CAPTURE`, or left at zero.

`model/model_bench.sv` runs `dac_logic`, clocked by CLKL, driving the model
in Verilator with a 500 ns clock. In INL mode it visits all 4096 codes in
12-bit bit-reversed order of the visit index, 80 cycles each. A code reaches
the array two CLKL edges after it is applied (code register, then TH
register), and each code's value is the average of 64 phi2 ends after the
first 16. In schedule mode the TH lines carry plain thermometer codes from a
file of `cycles code raz` lines, and every phi2 end is written.

The model reads its parameters from a text file, one `name value` a line in
SI units, in the order of the table below. `model/ideal.params` holds ideal
parts, with which each phi2 moves the output exactly half way to
code x 0.6 V / 4096.

| Name | Quantity | `ideal.params` |
|---|---|---|
| `vrefp`, `vrefn`, `vcm` | references (V) | 1.1, 0.5, 0.8 |
| `vcmi` | OTA input common mode (V) | 0.4 |
| `c_msb`, `c_lsb`, `c_term` | MSB unit, LSB unit and terminating unit (F) | 50e-15 each |
| `c_s` | segmentation capacitor Cs (F) | 64/63 x 50e-15 |
| `c_p` | bridge-node parasitic to VSS (F) | 0 |
| `c_f` | feedback capacitor Cf (F) | 3.2e-12 |
| `c_top`, `c_sum` | top-node and summing-node parasitics (F) | 0, 0 |
| `a_dc` | OTA DC gain | 1e12 |
| `v_os` | OTA input offset (V) | 0 |
| `sigma_unit`, `sigma_s`, `sigma_f` | relative 1-sigma mismatch of a unit, Cs and Cf | 9.1e-4, 9.0e-4, 1.1e-4 |
| `lsb0` to `lsb62` | each LSB unit's capacitance as a multiple of `c_lsb` | 1 |

The binary takes the plusargs below. A missing, repeated, unknown,
out-of-order or garbled entry in any of its files stops the run with a
message that names the file and line.

| Plusarg | Use |
|---|---|
| `+params=FILE` | parameter file, always required |
| `+seed=N` | draws every element error from seed N (1 or more) |
| `+sigma=X` | replaces `sigma_unit` and scales `sigma_s` and `sigma_f` by the same factor; needs `+seed` |
| `+errors=FILE` | MSB unit errors from `kabdwa.testmode`; every other part nominal |
| `+elements=FILE` | writes every capacitance of both sides |
| `+inl=FILE +dwa=0` or `+dwa=1` | INL mode, one `code volts` line a code |
| `+schedule=FILE +out=FILE` | schedule mode, one OUTP - OUTN line a phi2 end |

The model is driven from Python or Make:

    python3 -m kabdwa.model inl model/ideal.params [--sigma 0.005] [--jobs N]
    python3 -m kabdwa.model schedule FILE --params model/ideal.params
    make predict CAPTURE=FILE [PARAMS=model/ideal.params]
    make model-sweep [PARAMS=model/ideal.params] [MODEL_JOBS=N]

The first runs seeds 1 to 30 at the file's unit sigma and at 0.5 %, with DWA
on and off, and prints `inl_lsb`, `inl_dwa_off_lsb`, `inl_0p5_lsb` and
`inl_0p5_dwa_off_lsb`, the worst end-point INL of the seeds, each with its
seed and code. `make predict` feeds the unit errors of a test-mode capture
to the model with DWA off and prints the INL of every code. A capture holds
no Cs or LSB-unit weight, so the DWA-on INL, whose remainder is the segment
error, is not predicted from it. `make model-sweep` writes
`doc/model_sweep.rst`, the INL against unit sigma from 0.1 to 2 %.

With `model/ideal.params` the four figures were 0.068 LSB (`inl_lsb`, seed
2, code 63), 0.498 LSB (`inl_dwa_off_lsb`), 0.372 LSB (`inl_0p5_lsb`) and
2.736 LSB (`inl_0p5_dwa_off_lsb`). These parts are ideal, and the model
bench will take its parameters from block simulations at each corner. One
run of the 4096 codes (327,680 cycles after the wake-up) takes 0.4 s on one
thread, and the 120 runs of the four figures take 47 s.

## Sign-off

The project needs the `signoff` command (`signoff help`). CI runs
`signoff run signoff/lsb_array.toml` and then `signoff run
signoff/dac.toml` whole, at the typical, slow and fast corners, with a
30-sample mismatch run for the offset row. Only `SIGNOFF PASS`, the last
line of a run, is signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

`signoff/dac.limits.toml` is a copy of the locked limits and is changed only
at a review of the specification.

## Repository

| Folder | Content |
|---|---|
| `spice/` | One hand-written SPICE subcircuit a block |
| `layout/` | gdstk script of the LSB sub-array and the MSB unit cell, and the picture renderer |
| `rtl/` | SystemVerilog logic: `dac_logic`, `dwa_encoder` |
| `model/` | Real-number model, its Verilator bench and the ideal parameter file |
| `benches/` | ngspice benches of the signoff rows and their post-processing |
| `kabdwa/` | Python: test-mode capture reading and extraction, linearity, model runs |
| `tools/` | gm/ID and switch tables, sizing scripts, logic build scripts |
| `mk/` | Make rules of the logic, layout, switches, test mode and model |
| `tests/` | pytest tests, the Icarus testbench, smoke decks and planted faults; `tests/cases/` holds generated captures |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/` | Design review, design notes, crossing runs, the model's sweep and the layout picture |

## Run times

Every transient bench of the whole DAC uses ngspice's KLU solver, which
about halves its time with the extracted LSB sub-array; the loop and clkgen
benches stay on the default solver. The inl, run, testmode, start-up, power
and standby benches also raise ngspice's charge floor from 1e-14 C to
1e-12 C, which takes a third of the time points a cycle; the offset and
step benches keep the default, because the raised floor moved large offsets
by up to 0.5 mV (design notes 1.11). The table gives each run's wall time on
one thread in the `.ci/run` at commit d41511b, with five runs side by side
on an 8-core, 24 GB machine.

| Bench | Run time | Runs in CI |
|---|---|---|
| step | 1.6 min | 3 corners |
| inl | 4.8 to 5.0 min | 3 corners |
| offset | 0.7 to 1.1 min a sample, 78 min in all | 30 samples at 3 corners |
| power | 4.8 min | tt |
| standby | 4.8 min | tt |
| testmode | 9.6 min | tt |
| run | 5.4 to 7.5 min | 3 corners |
| loop | 1.4 to 2.4 min | 3 corners |
| startup | 2.9 to 3.7 min | 3 corners |
| clkgen | 1.9 to 2.3 min | 3 corners |

The whole `.ci/run` took 35 minutes, within the 45 allowed but over the 30
aimed at: 1.6 minutes of set-up, tests, build and the LSB sub-array's
sign-off, then 33.6 minutes of `signoff run signoff/dac.toml`, its fault
included, with nothing else on the machine. CI sets its job count from the
available memory, since the power and standby benches hold about 8 GB each
for the logic's 1,187 standard cells (5 jobs on a 24 GB machine). signoff
starts its runs in the order of the specification's rows, so the 90 offset
samples, the largest share of the time, run before the testmode run, which
starts at 20 minutes. A second `.ci/run`, on a clean clone of commit
66c2096, whose circuits and benches are those of d41511b, also ran alone
and took 38 minutes, with the same figures.
