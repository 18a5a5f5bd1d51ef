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
extracted from its layout. The specification holds settling and INL on
extracted transistors, so both are also given on the schematic alone
(`signoff sim signoff/dac.toml BENCH --corner C --schematic` at commit
8f1b63e). The extracted figures of those two rows come from a `.ci/run` on a
clean clone of 8f1b63e, which was stopped after its step and INL runs when its
offset runs proved four times slower than planned (design notes, 1.2).

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Settling after a full-scale step (0.5 LSB), LSB sub-array extracted | 0.200 LSB | 0.283 LSB | 0.015 LSB | step |
| Settling, schematic | 0.199 LSB | 0.279 LSB | 0.012 LSB | step |
| INL at 17 codes, DWA off (1.5 LSB), LSB sub-array extracted | 0.108 LSB | 0.148 LSB | 0.243 LSB | inl |
| INL, schematic | 0.524 LSB | 0.521 LSB | 0.512 LSB | inl |

Cs is sized for the extracted bridge parasitic of about 62 fF, which the
schematic sub-array lacks, so the schematic INL is the larger of the two.

The other rows were run one bench at one corner on the rebuilt OTA and have
not yet been run together in CI:

| Row (limit) | Figure | Run |
|---|---|---|
| Loop phase margin (60 deg), CM margin (45 deg) | 79.6 to 89.0 deg, 111 to 119 deg | `loop` at tt, ss_cold, ff_hot and the six crossings, commit 386a2b7 |
| DC loop gain (80 dB budget), OTA saturation margin | 87.2 to 95.0 dB, at least 124 mV | the same runs |
| Start-up of bias, first-stage and output common mode (20 us) | 3.0, 5.0, 2.5 us | `startup` at tt, ss_cold, ff_hot, commit 386a2b7 |
| Whole DAC from power-up, logic acting (8 LSB) | 0.12 LSB at ss_cold | the run bench's deck at commit 386a2b7, run by ngspice without a time limit |
| Test-mode recovery (0.1 % of a unit) | 2.15 % at ss_cold, 0.0032 % at ff_hot | `testmode`, commit 6463af9 (`doc/crossings.rst`) |
| Test-mode recovery with mismatch, 3 seeds (0.1 %) | 0.0019 % worst | `make testmode-mismatch`, commit 4f0f4c1 |
| Offset at mid-code (15 mV) | -1.85 and +2.13 mV, 2 samples at tt | `offset`, commit 8f1b63e without KLU |

Power and standby current were last measured on the earlier OTA (1.56 mW and
0.023 uA at tt), and the testmode row at tt too (0.0055 %).

The drawn LSB sub-array has its own sign-off, `signoff run
signoff/lsb_array.toml`, which passed in the same `.ci/run`: zero DRC errors
in the kit's KLayout deck and Magic's rules, an LVS match, capacitance
extraction, and its segment row (the full sub-array's weight against 63/64 of
an MSB unit, in LSB of the DAC) within 0.1 LSB at every corner against the
0.5 LSB allowed.

![LSB sub-array layout](doc/lsb_array.png)

Rows that are not met at every corner, and parts not built yet, are listed in
`signoff/pending`, which CI prints. The output is valid 16 cycles after RAZ
ends and 16 cycles after a new code reaches the array; an average of
samples starts then, because each sample moves the output only half way.

The short benches were also run at six crossings of the specification's
ranges, and the testmode bench at ss_cold and ff_hot and with mismatch on;
`doc/crossings.rst` gives those runs. Test mode misses at ss_cold (2.15 % of
a unit), which is listed in `signoff/pending`.

Test-mode captures are read by `python3 -m kabdwa.testmode CAPTURE`. In a
noiseless simulation one capture a unit recovers its error; on silicon the
kT/C noise of about 49 uV differential a capture needs about 4,000 averaged
captures a unit for 0.1 % at 3 sigma on one unit, and about 7,900 for the
worst of all 126 units to stay within 0.1 % (extractor tests with 49 uV of
added noise, fixed seed).

## Set-up and use

Two commands set everything up on a fresh machine of this kind (Debian with
ngspice, Icarus Verilog, Yosys, the SKY130 kit under `$PDK_ROOT` and the
`signoff` command). The first runs the main job, the whole DAC converting
from power-up at the typical corner; the second runs the tests that CI runs.

    make setup run
    make setup test

`make setup` installs the Python packages (pytest, NumPy and gdstk from
PyPI). `make all` builds the logic's co-simulation view, its standard-cell
netlist and the LSB sub-array's GDS in `build/layout/`;
`make layout-picture` renders `doc/lsb_array.png` from it. `make tables
sizes` and `make switch-sizes` print the device sizes from gm/ID and switch
tables.

Two targets run benches outside CI: `make crossings` runs the short benches
at the crossing corners of `signoff/crossings.toml`, and
`make testmode-mismatch` runs the testmode bench at tt with mismatch on for
three seeds (`MISMATCH_JOBS=3` runs them side by side).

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
| `layout/` | gdstk script of the LSB sub-array and its picture renderer |
| `rtl/` | SystemVerilog logic: `dac_logic`, `dwa_encoder` |
| `benches/` | ngspice benches of the signoff rows and their post-processing |
| `kabdwa/` | Python: test-mode capture reading and extraction, linearity |
| `tools/` | gm/ID and switch tables, sizing scripts, logic build scripts |
| `mk/` | Make rules of the logic, layout, switches and test mode |
| `tests/` | pytest tests, the Icarus testbench, smoke decks and planted faults; `tests/cases/` holds generated captures |
| `signoff/` | Sign-off configurations, locked limits and the pending list |
| `doc/` | Design review, design notes, crossing runs and the layout picture |

## Run times

The DAC benches use ngspice's KLU solver, which about halves their time with
the extracted LSB sub-array, except the offset and start-up benches, where it
was slower or failed. The table gives wall times at one corner on one thread,
each measured with other simulations sharing the machine, so they are upper
figures.

| Bench | Run time a corner | Runs in CI | Measured in |
|---|---|---|---|
| step | 1 to 2 min | 3 corners | `.ci/run` at 8f1b63e |
| inl | 18 min | 3 corners | `.ci/run` at 8f1b63e |
| offset | 2 to 4 min a sample | 30 samples at 3 corners | `signoff sim`, 2 samples |
| run | 18 min | 3 corners | `signoff sim`, KLU, tt |
| testmode | 56 min at a load of 15 | tt | `signoff sim`, ss_cold and ff_hot |
| power | 9 min | tt | `signoff sim`, KLU, tt |
| standby | 8 min | tt | `signoff sim`, KLU, tt |
| startup | 22 to 24 min | 3 corners | `signoff sim`, default solver |
| loop, clkgen | under 6 min | 3 corners | `signoff sim` |

CI sets its job count from the available memory, since the power and
standby benches hold about 8 GB each for the logic's 1,187 standard cells
(5 jobs on a 24 GB machine). signoff starts its runs in the order of the
specification's rows, so the 90 offset runs come before the testmode, run
and start-up benches, which then set the total. The last whole `.ci/run`
took 88 minutes before the changes above; CI time is listed in
`signoff/pending`.
