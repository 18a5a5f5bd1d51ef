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

The table gives each row of the specification with its figure at each
corner. Every figure comes from the schematic transistors (no block is drawn
yet) in one run of `.ci/run`, that is `signoff run signoff/dac.toml`, on a
clean clone of commit 7594c0c. The commits after it changed documents, a
project row of `signoff/pending`, one variable name in
`benches/testmode_post.py` (its post step was run again on that run's files
and printed the same figure) and a message of `.ci/run`. Rows that the
specification holds at the typical corner alone have no other figure.

| Row (limit) | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| Settling after a full-scale step (0.5 LSB) | 0.19 LSB | 0.06 LSB | **0.66 LSB**, pending | step |
| INL at 17 codes, DWA off (1.5 LSB) | 0.33 LSB | 0.05 LSB | 0.10 LSB | inl |
| Offset at mid-code, 30 samples, mean and 3 sigma (15 mV) | -0.17 +- 6.17 mV | -0.23 +- 6.53 mV | -0.25 +- 5.96 mV | offset |
| Power at 2 MS/s, DWA on (4 mW) | 1.54 mW | | | power |
| Standby current, clock stopped, 27 C (2 uA) | 0.022 uA | | | standby |
| Test-mode recovery of 8 injected errors (0.1 % of a unit) | 0.005 % | | | testmode |
| Whole DAC from power-up, logic acting (8 LSB) | 0.11 LSB | 0.27 LSB | 1.69 LSB | run |
| Differential loop phase margin (60 deg) | 73.5 deg | 80.6 deg | 67.4 deg | loop |
| Common-mode loop phase margin (45 deg) | 135.2 deg | 135.4 deg | 134.6 deg | loop |
| Bias start-up (20 us) | 3.0 us | 3.0 us | 3.0 us | startup |
| Model INL with DWA, model agreement | not built | | | pending |

The specification holds settling and INL on extracted transistors; no block
is drawn yet, so both are schematic figures here. The loop bench closes the
OTA with MIM capacitors equal to the array and Cf rather than with the
arrays' own switches. Other figures of the same runs: loop gain 82.9 dB at
tt and 67.3 dB at ff_hot, unity-gain frequency 14.8 to 21.6 MHz; output
common mode 13 mV (tt) to 35 mV (ff_hot) from VCM at the start of the step
bench. Power splits into 1.52 mW for the analog core, 0.023 mW for the logic
and 0.001 mW drawn from the references.

Rows that are not met at every corner, and parts not built yet, are listed in
`signoff/pending`, which CI prints. The output is valid 16 cycles after RAZ
ends and 16 cycles after a new code reaches the array; an average of
samples starts then, because each sample moves the output only half way.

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

`make setup` installs the Python packages (pytest and NumPy from PyPI).
`make all` builds the logic's co-simulation view and its standard-cell
netlist; `make tables sizes` and `make switch-sizes` print the device sizes
from gm/ID and switch tables.

## Sign-off

The project needs the `signoff` command (`signoff help`). CI runs
`signoff run signoff/dac.toml` whole, at the typical, slow and fast corners,
with a 30-sample mismatch run for the offset row. Only `SIGNOFF PASS`, the
last line of a run, is signed off; `SIGNOFF OPEN` means that everything that
failed is listed in `signoff/pending`.

`signoff/dac.limits.toml` is a copy of the locked limits and is changed only
at a review of the specification.

## Repository

| Folder | Content |
|---|---|
| `spice/` | One hand-written SPICE subcircuit a block |
| `rtl/` | SystemVerilog logic: `dac_logic`, `dwa_encoder` |
| `benches/` | ngspice benches of the signoff rows and their post-processing |
| `kabdwa/` | Python: test-mode capture reading and extraction, linearity |
| `tools/` | gm/ID and switch tables, sizing scripts, logic build scripts |
| `tests/` | pytest tests, the Icarus testbench and smoke decks; `tests/cases/` holds generated captures |
| `signoff/` | Sign-off configuration, locked limits and the pending list |
| `doc/` | Design review and design notes |

## Run times

One 500 ns cycle of dac_core takes about 5 s on one thread at tt with the
benches' 20 ns maximum step, and ngspice needs about 20 s to read the kit's
models and the netlist; every bench was sized from these. The times below
are from the same `.ci/run`, with six runs sharing the machine's 8 cores.

| Bench | Run time a corner | Runs |
|---|---|---|
| step | 1 min | 3 corners |
| inl | 18 min | 3 corners |
| offset | 1.1 min a sample | 30 samples at 3 corners |
| run | 17 min | 3 corners |
| testmode | 26 min | tt |
| power | 38 min | tt |
| standby | 31 min | tt |
| loop, startup | under 1.5 min | 3 corners |

The whole `.ci/run` took 63 minutes, over the 30 minutes aimed at and the
60 minutes allowed. The power and standby benches load the logic as 1,187
standard cells, which take about 8 GB each in ngspice, so CI runs at most six
simulations at once; a machine with two cores would need about three hours.
This is listed in `signoff/pending`.
