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

The table gives each row of the specification with the figure of the run
named beside it. Every transistor figure is from the schematic (no block is
drawn yet), at the corner named, from `signoff sim signoff/dac.toml BENCH
--corner CORNER` on the commit that carries this table.

RESULTS_TABLE

Rows that are not met at every corner, and parts not built yet, are listed in
`signoff/pending`, which CI prints.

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

RUN_TIMES
