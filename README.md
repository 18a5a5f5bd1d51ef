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
extracted from its layout. Every figure in the table comes from one
`.ci/run` on a clean clone of commit 442c91b (`signoff run
signoff/dac.toml`), but for the two schematic rows, which come from `make
datasheet-schematic` (`signoff sim signoff/dac.toml step inl --schematic`,
same circuits, outside CI). The model rows are figures of the real-number
model, whose parameters come from each corner's own block simulations
(schematic blocks and the extracted LSB sub-array). `doc/datasheet.md` gives
every row with its limit and the run that made it.

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Settling after a full-scale step (0.5 LSB), LSB sub-array extracted | 0.055 LSB | 0.048 LSB | 0.081 LSB | step |
| Settling, schematic | 0.051 LSB | 0.047 LSB | 0.077 LSB | step |
| INL at 17 codes, DWA off (1.5 LSB), LSB sub-array extracted | 0.149 LSB | 0.139 LSB | 0.167 LSB | inl |
| INL, schematic | 0.532 LSB | 0.376 LSB | 0.727 LSB | inl |
| Offset at mid-code, mean and 3 sigma of 30 samples (15 mV) | -6.9 to +7.2 mV | -7.0 to +7.3 mV | -6.8 to +7.1 mV | offset |
| Whole DAC from power-up, logic acting (8 LSB) | 0.124 LSB | 0.106 LSB | 0.191 LSB | run |
| Output common mode at ready, from its final value | 3.9 mV | 2.3 mV | 6.6 mV | run |
| Supply power in conversion (run bench) | 1.22 mW | 0.83 mW | 1.90 mW | run |
| Lowest top node, run bench (VSS - 0.2 V) | 0.000 V | 0.000 V | 0.000 V | run |
| Lowest bridge node, run bench (VSS - 0.2 V) | 0.000 V | -0.027 V | 0.000 V | run |
| Lowest top and bridge node, step bench | 0.232, 0.118 V | 0.160, 0.058 V | 0.346, 0.211 V | step |
| Power at 2 MS/s (4 mW, tt) | 1.26 mW | | | power |
| Standby current (2 uA, tt, 27 C only) | 0.025 uA | | | standby |
| Test-mode recovery (0.1 % of a unit, tt) | 0.0146 % | | | testmode |
| Model INL with DWA, worst of 30 seeds at the kit's matching (1 LSB, stretch 0.5 LSB) | 0.076 LSB | 0.140 LSB | 0.185 LSB | model |
| Model INL without DWA, same seeds (printed) | 0.691 LSB | 0.628 LSB | 0.770 LSB | model |
| Model INL with DWA at a unit mismatch of 0.5 % (1 LSB) | 0.356 LSB | 0.442 LSB | 0.460 LSB | model |
| Model INL without DWA at 0.5 % (printed) | 2.92 LSB | 2.86 LSB | 3.00 LSB | model |
| Model against the extracted transistors at 16 codes (0.5 LSB) | 0.014 LSB | 0.014 LSB | 0.019 LSB | agree |
| Loop phase margin, worse of codes 0 and 4095 (60 deg) | 83.6 deg | 88.6 deg | 79.4 deg | loop |
| Common-mode loop phase margin (45 deg) | 116.3 deg | 114.5 deg | 116.6 deg | loop |
| DC loop gain, worse of codes 0 and 4095 (80 dB budget) | 90.9 dB | 93.7 dB | 86.7 dB | loop |
| OTA's smallest saturation margin | 150 mV | 127 mV | 153 mV | loop |
| Start-up after a 1 us ramp and a standby release (20 us) | 2.0 us | 2.0 us | 2.0 us | startup |
| Start-up after a 1 ms ramp with the clock held (20 us) | 1.0 us | 1.0 us | 1.5 us | slowramp |
| Break before make of the phases and line gates (0.1 ns) | 0.28 ns | 0.36 ns | 0.24 ns | clkgen |
| Logic bench failures (0), reset test unknown outputs (0) | 0, 0 | | | logic, reset |
| Routed logic: setup and hold slack (0 ns), violations (0) | 16.97 ns, 0.113 ns, 0 | | | flow |

Each reset phase (RAZ and phi1) also takes the summing nodes to VCMI, the
outputs to VCM and the first-stage outputs to cm1, which keeps the top and
bridge nodes above VSS after a standby release (design notes 2.16). It
raised the test-mode error at tt from 0.0018 % to 0.0146 %. The PH2D delay
waits for the line gates of the drawn LSB sub-array (design notes 2.15).

Cs is sized for the extracted bridge parasitic of about 62 fF, against an
extracted MSB unit cell drawn in the same grid (design notes 4.8). The
schematic sub-array lacks that wiring, so the schematic INL is the larger of
the two. The DCT benches start settled, with the bridge nodes and summing
nodes at VCMI and the loop closed in the operating point (design notes
1.12, 1.13); the earlier start had read 0.285 LSB of settling error and
-12.7 mV of offset at ss_cold. At ss_cold the offset has a mean of 0.14 mV
and a sigma of 2.4 mV, as at the other corners. The offset, inl, run,
testmode, start-up, power and standby benches run with a charge floor of
1e-12 C on ngspice's time step (design notes 1.11, 1.13).

With DWA on, the model's worst INL sits at a segment boundary (code 63 or
4032), where the residue is the segment error that DWA cannot average. The
two LSB units beside Cs (units 55 and 60) weigh 8 % and 13 % of a unit more
than the others through their bottom plates' coupling to Cs's bottom plate
on TOP; the model carries each LSB unit's weight from the extracted wiring,
and without it the agreement was 0.15 LSB. `doc/model_sweep.rst` gives the
model's INL against unit mismatch from 0.1 to 2 % with the typical corner's
parameters.

Outside CI, the testmode bench read 0.0142 % at ss_cold and 0.0031 % at
ff_hot (`signoff sim`, commit d41511b, `doc/crossings.rst`), and over three
mismatch seeds at tt 0.0011 % at worst (`make testmode-mismatch`, commit
d41511b); both runs predate the settled start.

The drawn LSB sub-array and the MSB unit cell have their own sign-off,
`signoff run signoff/lsb_array.toml`, which passed in the same `.ci/run`:
zero DRC errors in the kit's KLayout deck and Magic's rules, an LVS match
for both cells, capacitance extraction, its segment row (the full
sub-array's weight against 63/64 of the drawn MSB unit, in LSB of the DAC)
within 0.14 LSB at every corner against the 0.5 LSB allowed, and its layout
fault caught.

![LSB sub-array layout](doc/lsb_array.png)

Rows that are not met at every corner, and parts not built yet, are listed in
`signoff/pending`, which CI prints. The output is valid 16 cycles after RAZ
ends and 16 cycles after a new code reaches the array; an average of
samples starts then, because each sample moves the output only half way.

The short benches were also run at six crossings of the specification's
ranges, and the testmode bench at ss_cold and ff_hot and with mismatch on;
`doc/crossings.rst` gives those runs.

Test-mode captures are read by `python3 -m kabdwa.testmode CAPTURE`. In a
noiseless simulation one capture a unit recovers its error. On silicon each
capture carries noise, which `make noise` estimates from .noise and kT/C
(`doc/noise.csv`, written at commit 442c91b, schematic transistors with the
extracted LSB sub-array), because ngspice has no periodic noise analysis.
The OTA's noise in the phi2 network dominates the kT/C of the resets (design
notes 2.17). The table gives the estimate.

| Noise, differential, rms | tt | ss_cold | ff_hot |
|---|---|---|---|
| One sample | 147 uV | 132 uV | 167 uV |
| Mean of 64 samples | 38 uV | 36 uV | 42 uV |
| One test-mode capture | 148 uV | 134 uV | 169 uV |
| Capture of a unit less the next baseline capture | 200 uV | 179 uV | 229 uV |

A unit's capture interleaved with a baseline capture rejects the OTA's 1/f
noise, and 64,000 such pairs a unit at tt (86,000 at ff_hot) hold its error
within 0.1 % at 3 sigma, 8 to 11 s of tester time for the 126 units. The
extractor's own tests add 49 uV of noise a capture (fixed seed), the kT/C
figure of the plan, and are not a noise figure of the circuit.

## Set-up and use

Two commands set everything up on a fresh machine of this kind (Debian with
ngspice, Icarus Verilog, Verilator 5, Yosys, the SKY130 kit under
`$PDK_ROOT` and the `signoff` command). The first runs the main job, the whole DAC converting
from power-up at the typical corner; the second runs the tests that CI runs.

    make setup run
    make setup test

`make setup` installs the Python packages (pytest, NumPy, gdstk and
matplotlib from PyPI). `make all` builds the logic's co-simulation view, its standard-cell
netlist, the real-number model's Verilator binary in `build/model/` and the
GDS files of the LSB sub-array and the MSB unit cell in `build/layout/`;
`make layout-picture` renders `doc/lsb_array.png` from the sub-array's GDS. `make tables
sizes` and `make switch-sizes` print the device sizes from gm/ID and switch
tables.

`make noise` writes `doc/noise.csv`, the noise estimate at the three
corners. `make datasheet RUN=DIR RUN_COMMIT=FILE` writes `doc/datasheet.md`
and its plots from a sign-off run of `signoff/dac.toml` and the schematic run
of `make datasheet-schematic`.

Three targets run benches outside CI: `make crossings` runs the short
benches at the crossing corners of `signoff/crossings.toml`,
`make testmode-mismatch` runs the testmode bench at tt with mismatch on for
three seeds (`MISMATCH_JOBS=3` runs them side by side), and
`make offset-reference` runs the first 12 offset samples at ss_cold against
the default charge floor and an 11-cycle reference (`OFFSET_JOBS=4`).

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
code x 0.6 V / 4096. The model and agree benches write their own file at
each corner from block simulations (`benches/model_params.py`): the OTA's
gain and offset in its held phi2 network (`benches/model_ota.sp`), the
capacitances by charge on one side of the array as dac_core wires it
(`benches/model_caps.sp`), and each LSB unit's weight from the extracted
wiring. `model/typical.params`, written by `make typical-params`, is that
file at tt.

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

    python3 -m kabdwa.model inl model/typical.params [--sigma 0.005] [--jobs N]
    python3 -m kabdwa.model schedule FILE --params model/typical.params
    make predict CAPTURE=FILE [PARAMS=model/typical.params]
    make model-sweep [PARAMS=model/typical.params] [MODEL_JOBS=N]

The first runs seeds 1 to 30 at the file's unit sigma and at 0.5 %, with DWA
on and off, and prints `inl_lsb`, `inl_dwa_off_lsb`, `inl_0p5_lsb` and
`inl_0p5_dwa_off_lsb`, the worst end-point INL of the seeds, each with its
seed and code. `make predict` feeds the unit errors of a test-mode capture
to the model with DWA off and prints the INL of every code. A capture holds
no Cs or LSB-unit weight, so the DWA-on INL, whose remainder is the segment
error, is not predicted from it. `make model-sweep` writes
`doc/model_sweep.rst`, the INL against unit sigma from 0.1 to 2 %.

The `model` bench of `signoff/dac.toml` runs its parameter simulations and
then these four figures at each corner; `model_inl_dwa`, a project row,
holds the INL with DWA at 0.5 %, where a broken DWA would read about
3 LSB. The `agree` bench runs its own parameter simulations, then
`benches/agree.sp` on the transistors (16 codes with unequal steps, 5 cycles
each after a RAZ cycle, DWA off, nominal capacitors) and the model in
schedule mode through the same cycles, and takes both settled outputs from
the same phi2 ends. One run of the 4096 codes (327,680 cycles after the
wake-up) takes 0.4 s on one thread, and the 120 runs of the four figures
take about 50 s.

## Logic

`dac_logic` registers the code, keeps one DWA pointer and thermometer
encoder per sub-array (`dwa_encoder`), selects a single unit in test mode and
holds RAZ for 48 cycles after reset and standby. It is clocked by CLKL,
which rises with phi2, and TH, SEL and RAZ must settle within 20 ns of that
edge (DR-34, design notes 2.3).

The code and the test-mode inputs are registered on the rising edge of CLKL,
and TH, SEL and RAZ come from a second register, so a code reaches the array
two CLKL edges after it is applied. Two Icarus benches of
`signoff/dac.toml` judge it, both run by `benches/logic_rtl.py` (`make
logic-bench`, `make logic-reset`). `make logic-test` runs the RTL's own
port-level testbench.

The logic bench (`tests/rtl/tb_logic_bench.sv`) runs the RTL, clocked by
CLKL, driving the real-number model with `model/ideal.params`. It runs once
with nominal capacitors and once with the distinct MSB unit errors of
`tests/cases/unit_errors.txt`, and its figure `failures` counts the failed
checks of both runs. The checks are listed in the table below.

| Check | Judged on | Limit |
|---|---|---|
| 120 random codes (seed 35) and 16 directed codes (0, 4095, 63, 64, steps both ways), 20 cycles each, DWA on and off | output, from the 17th phi2 end after the code reaches the array | 0.25 LSB |
| Unit use over every 63 successive samples of one code, 8 codes held 126 cycles, DWA on | TH_MSB and TH_LSB | each unit used exactly as often as the code asks |
| Test mode, each unit of both sides and the baseline (unit 63), random codes, DWA requested | one TH_MSB bit, TH_LSB empty, SEL_P and SEL_N, RAZ high, pointers at unit 0 afterwards | exact |
| Test mode with the unit errors | output against 0.3 V x C / K of the requested unit and side | 0.1 uV |
| Wake-up after reset and after standby, clock stopped before and after STBY | RAZ falls at CLKL edge 50 after release (two synchroniser edges, then 48 cycles), ready 16 edges later | exact |
| The same wake-ups | output, from the 17th phi2 end after RAZ | 0.25 LSB |

The unit errors are at least 0.05 % apart, so a reading from the wrong unit
or the wrong side differs by more than 1 uV and fails.

The reset test (`tests/rtl/tb_logic_reset.sv`) first confirms that every
output is unknown before reset, holds reset for four cycles, then drives
random codes, DWA, test-mode and standby inputs for 400 cycles. Its figure
`unknown_outputs` counts the output bits that are x or z after each clock
edge and each standby change. The script refuses RTL that holds an initial
value.

At commit 9e5d76e, `signoff sim signoff/dac.toml logic --corner tt` gave
failures = 0 over 18,176 checks in 11 s, and `signoff sim signoff/dac.toml
reset --corner tt` gave unknown_outputs = 0 over 832 samples in 1 s. Each
planted logic bug in `tests/faults/` fails the logic bench, as the table
below shows for the same commit. The first is the [[fault]] entry of the
logic_bench row.

| Patch | Failed checks |
|---|---|
| `dwa_wrap_64.patch` (DWA pointer modulo 64) | 5,326 |
| `test_side_inverted.patch` (test-mode side select inverted) | 761 |
| `raz_one_short.patch` (RAZ one cycle short) | 8 |

`make flow` (`flow/run.sh`) takes the RTL through the stock OpenROAD flow for
sky130hd, with `flow/config.mk` and `flow/dac_logic.sdc`. Yosys reads the
SystemVerilog through slang. The flow repairs the slow (ss_n40C_1v60) and
fast (ff_n40C_1v95) Liberty corners together, with a 5 % derate early and
late on cells and nets, and repairs timing once the clock tree is built,
against the propagated tree. Every run starts from an empty `build/flow`,
and nothing is written under the flow's own folder. The script then times
the routed block at both corners with the flow's extracted parasitics
(`flow/figures.tcl`), counts the detailed-route DRC, antenna and unrouted-net
violations, and prints the figures of the `flow` bench. A missing report or
any failed step stops it with no figure.

The SDC gives the interface below.

| Port | Constraint |
|---|---|
| `clk` (CLKL) | 500 ns period, 0.2 ns transition, 0.25 ns setup and 0.1 ns hold uncertainty |
| `code`, `dwa_en`, `test_en`, `test_side`, `test_unit` | input delay 5 ns (min) to 250 ns (max) from CLKL, 1 ns transition |
| `rst_n`, `stby` | asynchronous set of every register, released through the hold synchroniser; false path |
| `th_msb`, `th_lsb`, `sel_p`, `sel_n`, `raz`, `ready` | output delay 0 ns (min) and 480 ns (max), 5 fF load |

The routed block gave the figures below (`signoff sim signoff/dac.toml
flow`, 4 threads, with other work on the machine).

| Figure | Value |
|---|---|
| Worst setup slack, both corners (0 ns at least) | 16.97 ns, at `sel_n`, slow corner |
| Worst hold slack, both corners (0 ns at least) | 0.113 ns, fast corner |
| Routing, antenna and unrouted-net violations (none allowed) | 0 |
| Die | 268.9 x 136.5 um, 39 % of the core filled |
| Cells | 1,405, besides taps and fill |
| Run time | 3.5 to 4.7 min wall, 7 to 10 CPU-minutes, 0.8 GB peak |

`make flow-picture` draws `doc/logic_layout.png` from the routed GDS with
KLayout's Python module. The outputs leave by the top edge, towards the
arrays, and the inputs by the bottom edge.

![Routed logic](doc/logic_layout.png)

The power and standby benches keep the Yosys netlist of
`tools/synth_logic.tcl` (1,187 cells) rather than the flow's routed one
(1,405 cells, of which 130 are output buffers, 23 input buffers, 109
fanout buffers and 32 clock-tree buffers and loads). The cells that the
flow adds cost about 13 uW of clock-tree power at 2 MS/s and 1.6 nW of
leakage at tt (OpenROAD's and Liberty's estimates), against 1.26 mW measured
and 4 mW allowed, and 0.026 uA measured and 2 uA allowed in standby. Each
standard-cell run already holds about 8 GB, which sets CI's job count, and
18 % more cells would add some 1.4 GB to each. The flow's netlist would also
tie both transistor benches to a flow run, while benches share no results.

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
| `flow/` | Stock OpenROAD flow of the logic: configuration, SDC, post-tree repair and figures |
| `mk/` | Make rules of the logic, its flow, layout, switches, test mode, model, noise and datasheet |
| `tests/` | pytest tests, the Icarus testbenches, smoke decks and planted faults; `tests/cases/` holds generated captures and unit errors |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/` | Design review, design notes, crossing runs, the model's sweep and the layout picture |

## Run times

Every transient bench of the whole DAC uses ngspice's KLU solver, which
about halves its time with the extracted LSB sub-array; the loop and clkgen
benches stay on the default solver. The offset, inl, run, testmode,
start-up, power and standby benches also raise ngspice's charge floor from
1e-14 C to 1e-12 C, which takes a third of the time points a cycle (design
notes 1.11, 1.13). The table gives each run's wall time on one thread in the
`.ci/run` at commit 66bb14a, with six runs side by side on an 8-core, 24 GB
machine.

| Bench | Run time | Runs in CI |
|---|---|---|
| step | 1.3 min | 3 corners, and 3 more for its fault |
| inl | 3.3 to 3.7 min | 3 corners |
| offset | 0.2 to 0.3 min a sample, 23 min in all | 30 samples at 3 corners |
| power | 4.5 min | tt |
| standby | 4.3 min | tt |
| testmode | 7.2 min | tt |
| model | 1.2 to 2.4 min | 3 corners, and 3 more for its fault |
| agree | 3.8 to 4.9 min | 3 corners |
| run | 3.8 to 5.0 min | 3 corners |
| loop | 1.1 to 1.6 min; 2.7 to 4.1 min with both operating points (outside CI, three runs side by side) | 3 corners |
| startup | 1.8 to 2.4 min | 3 corners |
| slowramp | 1.7 to 2.3 min (outside CI, three runs side by side) | 3 corners |
| clkgen | 1.3 to 1.6 min | 3 corners |

Three `.ci/run`s on clean clones, each with an empty HOME and nothing else
running on the 8-core, 24 GB machine, ended SIGNOFF PASS for both
configurations with the pending list empty. Every row's figure in the last
run's `values.csv` was the same as in the first's, read side by side, and
agreed with the run at commit 442c91b, which the results table and the
datasheet name, to the digits that the table prints.

| Commit | Available memory | Jobs | Rows | Faults | Whole run | CPU-minutes |
|---|---|---|---|---|---|---|
| 0ccd06d | 23,711 MB | 6 | 30.4 min | 6.5 min | 41 min | 204.5 |
| 4aa96fb | 23,424 MB | 5 | 31.8 min | 12.6 min | 48 min | 185.1 |
| d6af7bc | 23,532 MB | 6 | 30.0 min | 6.1 min | 39 min | 200.9 |

CPU-minutes are the user and system time of all of the run's processes.
The fault runs come after the rows, and with 5 jobs they took twice as long.
At 4aa96fb the job count still allowed 8.3 GB for each standard-cell run and
1.7 GB for every other, and 300 MB less available memory than in the first
run gave 5 jobs and 48 minutes, over the 45 allowed. From d6af7bc the count
allows 8.1 GB for each standard-cell run, whose peak was 8.04 GB, and
1.6 GB for every other run; the largest of the others, sampled every 5 s
from the eleventh minute of the run at 4aa96fb to its end (which missed the
step runs), peaked at 1.36 GB. So this machine runs 6 jobs whenever 22,560
MB or more is available; the count never goes above the core count. The earlier runs at commits 66bb14a and
c1b6f56, without the logic's flow, the slow ramp and the loop's second
operating point, took 21 and 31 minutes and 110 and 140 CPU-minutes. The
flow bench runs OpenROAD on 4 threads for about 4.5 minutes. A 2-core
machine with 24 GB runs 2 jobs and needs about 100 minutes for 201
CPU-minutes, inside CI's 120 with little margin; with less than 16,310 MB
available it runs 1 job and would pass 120. No such run was made.

`signoff run signoff/dac.toml --release -j 6` on the clean clone of commit
d6af7bc, after its `.ci/run` and with the pending list empty, ended
SIGNOFF PASS (report.json: verdict PASS, release true, nothing left unrun):
22 of 22 row items and all three faults passed, in 28.3 minutes of rows and
6.1 of faults, with every row's figure as in that `.ci/run`.
