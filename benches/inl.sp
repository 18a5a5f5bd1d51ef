* inl: 17 codes, DWA off, settled outputs
* ------------------------------------------------------------------------------
* inl.sp  -  static linearity at 17 codes
* ------------------------------------------------------------------------------
* Cycle 0 clears Cf with RAZ. Each code is then held for 5 cycles, in rising
* order, with the LSB sub-array empty (64) and full (63, 127, 4095) among them.
* dct_post.py extrapolates each code's settled output from its last three
* phi2 ends and removes end-point gain and offset. Schematic transistors.

.include benches/fixture.spice

* clock, 2 MS/s with 2 ns edges: phi1 in the first half of each cycle, phi2
* ending just after k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
.include benches/th_drive.spice

* codes, 10 mV a unit; CODEV is 1 mV a code, changed 200 ns before each hold starts
vmcode mcode 0 pwl(0 0 300n 0 301n 0.00 2800n 0.00 2801n 0.00 5300n 0.00 5301n 0.01 7800n 0.01 7801n 0.01 10300n 0.01 10301n 0.07 12800n 0.07 12801n 0.13 15300n 0.13 15301n 0.16 17800n 0.16 17801n 0.21 20300n 0.21 20301n 0.27 22800n 0.27 22801n 0.31 25300n 0.31 25301n 0.32 27800n 0.32 27801n 0.39 30300n 0.39 30301n 0.45 32800n 0.45 32801n 0.52 35300n 0.52 35301n 0.57 37800n 0.57 37801n 0.63 40300n 0.63 40301n 0.63)
vlcode lcode 0 pwl(0 0 300n 0 301n 0.00 2800n 0.00 2801n 0.63 5300n 0.63 5301n 0.00 7800n 0.00 7801n 0.63 10300n 0.63 10301n 0.07 12800n 0.07 12801n 0.00 15300n 0.00 15301n 0.00 17800n 0.00 17801n 0.21 20300n 0.21 20301n 0.01 22800n 0.01 22801n 0.63 25300n 0.63 25301n 0.00 27800n 0.00 27801n 0.04 30300n 0.04 30301n 0.45 32800n 0.45 32801n 0.05 35300n 0.05 35301n 0.42 37800n 0.42 37801n 0.00 40300n 0.00 40301n 0.63)
bcodev codev 0 v = 6.4 * v(mcode) + 0.1 * v(lcode)
xth mcode lcode thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 th_drive
vstby stby  0 0
vselp sel_p 0 {vdd}
vseln sel_n 0 {vdd}
vraz  raz   0 pwl(0 {vdd} 300n {vdd} 301n 0)

.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sump)=0.4 v(xdut.sumn)=0.4

.control
set num_threads=1
save v(outp) v(outn) v(codev)
tran 20n 43020n
wrdata dct.txt v(outp) v(outn) v(codev)
.endc
.end
