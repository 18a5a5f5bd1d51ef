* inl: 17 codes, DWA off, settled outputs
* ------------------------------------------------------------------------------
* inl.sp  -  static linearity at 17 codes
* ------------------------------------------------------------------------------
* Cycle 0 clears Cf with RAZ. Each code is then held for 5 cycles, in rising
* order, with the LSB sub-array empty (64) and full (63, 127, 4095) among them.
* dct_post.py extrapolates each code's settled output from its last three
* phi2 ends and removes end-point gain and offset. Schematic
* transistors, with the drawn LSB sub-array extracted. Its 86 cycles, five
* for each of the 17 codes, take about 5 minutes a corner on one thread
* (design notes 1.11).

.include benches/dct_codes.spice

* codes
vmcode mcode 0 pwl(0 0 200n 0 201n 0.00 2700n 0.00 2701n 0.00 5200n 0.00 5201n 0.01 7700n 0.01 7701n 0.01 10200n 0.01 10201n 0.07 12700n 0.07 12701n 0.13 15200n 0.13 15201n 0.16 17700n 0.16 17701n 0.21 20200n 0.21 20201n 0.27 22700n 0.27 22701n 0.31 25200n 0.31 25201n 0.32 27700n 0.32 27701n 0.39 30200n 0.39 30201n 0.45 32700n 0.45 32701n 0.52 35200n 0.52 35201n 0.57 37700n 0.57 37701n 0.63 40200n 0.63 40201n 0.63)
vlcode lcode 0 pwl(0 0 200n 0 201n 0.00 2700n 0.00 2701n 0.63 5200n 0.63 5201n 0.00 7700n 0.00 7701n 0.63 10200n 0.63 10201n 0.07 12700n 0.07 12701n 0.00 15200n 0.00 15201n 0.00 17700n 0.00 17701n 0.21 20200n 0.21 20201n 0.01 22700n 0.01 22701n 0.63 25200n 0.63 25201n 0.00 27700n 0.00 27701n 0.04 30200n 0.04 30201n 0.45 32700n 0.45 32701n 0.05 35200n 0.05 35201n 0.42 37700n 0.42 37701n 0.00 40200n 0.00 40201n 0.63)

.control
set num_threads=1
save v(outp) v(outn) v(codev)
tran 20n 43020n
wrdata dct.txt v(outp) v(outn) v(codev)
.endc
.end
