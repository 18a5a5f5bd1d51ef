# Synthetic test-mode captures

Every file in this folder is generated and must not be edited by hand. The captures are written by `tools/make_cases.py` and the unit errors of the logic bench by `tools/make_unit_errors.py`. Run either script from the repository root to write its files again; the test suite fails when a file differs from its generator's output.

## 1. Accepted captures

The accepted captures are noiseless, with one row a unit, a 0.41 mV baseline and a 2.34 mV P-side unit. The N side is 0.4 % weaker than the P side, so each side must be referred to its own mean.

| File | Content |
|---|---|
| named_errors.csv | +0.5 % on p3, p40, n22, n61 and -0.5 % on p17, p58, n6, n35 |
| nominal.csv | no injected error |

The noisy captures (49 uV rms a row, 1 and 4000 rows a unit) are written by the same generator into a temporary folder at test time, because the 4000-row one is about 10 MB.

## 2. Refused captures

Each refused capture is made from named_errors.csv with one fault. The reader's message must name the line given in the table below.

| File | Fault | Line |
|---|---|---|
| bad_truncated_row.csv | file cut in the middle of the p41 row | 44 |
| bad_no_closing_line.csv | file cut after the last row, no `end,N` | 129 |
| bad_count.csv | closing line `end,126` after 127 rows | 129 |
| bad_garbled_number.csv | letter in the p20 value | 23 |
| bad_unknown_unit.csv | unit `n63` | 66 |
| bad_missing_unit.csv | n17 row left out | 128 |
| bad_at_baseline.csv | p9 equal to the baseline | 12 |
| bad_n_below_baseline.csv | n30 below the baseline | 96 |
| bad_header.csv | header `unit,vout` | 1 |
| bad_empty.csv | empty file | 1 |
| bad_blank_line.csv | blank line before p48 | 51 |
| bad_after_closing.csv | row after the closing line | 130 |

## 3. Unit errors of the logic bench

`unit_errors.txt` gives every MSB unit of both sides its own error, in the format that the test-mode extractor prints and the model reads with `+errors=FILE`. No two of the 126 errors lie closer than 0.05 %, and each side sums to zero, so a test-mode reading names one capacitor on one side. The values are set out in the table below and placed on the units in an order shuffled with a fixed seed.

| Side | Errors |
|---|---|
| P | multiples of 0.2 % from -6.2 to +6.2 % |
| N | 0.05 % above the odd multiples of 0.1 % from -6.1 to +5.9 %, and +3.10 % |
