* clkgen: non-overlap of the phases in the whole core
* ------------------------------------------------------------------------------
* clkgen.sp  -  phase non-overlap of the clock generator
* ------------------------------------------------------------------------------
* The clock generator runs inside dac_core with the arrays, CMFB and Cf as its
* loads. A phase group is on from the first of its lines to turn a switch on
* (PH rising through 0.2 VDD, PHB falling through 0.8 VDD) to the last of them
* to turn it off. Schematic transistors.

.include benches/fixture.spice

vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
.include benches/th_drive.spice

* code 2731, so both line states are loaded
vmcode mcode 0 0.42
vlcode lcode 0 0.43
xth mcode lcode thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 th_drive
vstby stby  0 0
vselp sel_p 0 {vdd}
vseln sel_n 0 {vdd}
vraz  raz   0 0

.ic v(outp)={vcm} v(outn)={vcm}

.control
set num_threads=1
save v(vdd) v(xdut.ph1) v(xdut.ph1b) v(xdut.ph1d) v(xdut.ph1db) v(xdut.ph2) v(xdut.ph2b) v(xdut.ph2d) v(xdut.ph2db)
tran 1n 1.02u
let lo = 0.2 * v(vdd)[0]
let hi = 0.8 * v(vdd)[0]

* ==============================================================================
* Cycle 1: CLK rises at 500 ns, phi2 ends and phi1 starts
* ==============================================================================
meas tran p2_off   when v(xdut.ph2)=$&lo   fall=1 td=480n
meas tran p2b_off  when v(xdut.ph2b)=$&hi  rise=1 td=480n
meas tran p2d_off  when v(xdut.ph2d)=$&lo  fall=1 td=480n
meas tran p2db_off when v(xdut.ph2db)=$&hi rise=1 td=480n
meas tran p1_on    when v(xdut.ph1)=$&lo   rise=1 td=480n
meas tran p1b_on   when v(xdut.ph1b)=$&hi  fall=1 td=480n
meas tran p1d_on   when v(xdut.ph1d)=$&lo  rise=1 td=480n
meas tran p1db_on  when v(xdut.ph1db)=$&hi fall=1 td=480n

* ==============================================================================
* CLK falls at 752 ns, phi1 ends and phi2 starts
* ==============================================================================
meas tran p1_off   when v(xdut.ph1)=$&lo   fall=1 td=730n
meas tran p1b_off  when v(xdut.ph1b)=$&hi  rise=1 td=730n
meas tran p1d_off  when v(xdut.ph1d)=$&lo  fall=1 td=730n
meas tran p1db_off when v(xdut.ph1db)=$&hi rise=1 td=730n
meas tran p2_on    when v(xdut.ph2)=$&lo   rise=1 td=730n
meas tran p2b_on   when v(xdut.ph2b)=$&hi  fall=1 td=730n
meas tran p2d_on   when v(xdut.ph2d)=$&lo  rise=1 td=730n
meas tran p2db_on  when v(xdut.ph2db)=$&hi fall=1 td=730n

* Top-plate switches (PH1, PH2 and complements) and bottom-plate switches
* (PH1D, PH2D and complements) must each break before the other phase makes.
* phi1 may start while the phi2d gate is still closing, as the top plate is
* already off the summing node then.
let top21 = (min(p1_on, p1b_on) - max(p2_off, p2b_off)) * 1e9
let top12 = (min(p2_on, p2b_on) - max(p1_off, p1b_off)) * 1e9
let bottom21 = (min(p1d_on, p1db_on) - max(p2d_off, p2db_off)) * 1e9
let bottom12 = (min(p2d_on, p2db_on) - max(p1d_off, p1db_off)) * 1e9
let nonoverlap_ns = min(min(top21, top12), min(bottom21, bottom12))
let early1 = (min(p1d_off, p1db_off) - max(p1_off, p1b_off)) * 1e9
let early2 = (min(p2d_off, p2db_off) - max(p2_off, p2b_off)) * 1e9
let early_ns = min(early1, early2)
echo "top-plate gaps $&top21 ns (phi2 to phi1), $&top12 ns (phi1 to phi2)"
echo "bottom-plate gaps $&bottom21 ns (phi2d to phi1d), $&bottom12 ns (phi1d to phi2d)"
echo "top-plate phase ahead by $&early1 ns (phi1), $&early2 ns (phi2)"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
.endc
.end
