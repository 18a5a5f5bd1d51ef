* clkgen: non-overlap of the phases in the whole core
* ------------------------------------------------------------------------------
* clkgen.sp  -  phase non-overlap of the clock generator
* ------------------------------------------------------------------------------
* The clock generator runs inside dac_core with the arrays, CMFB and Cf as its
* loads. A phase group is on from the first of its lines to turn a switch on
* (PH rising through 0.2 VDD, PHB falling through 0.8 VDD) to the last of them
* to turn it off. Schematic transistors but the drawn LSB sub-array.
*
* The reference lines are switched by each line gate's own drivers, one NAND
* and one inverter after PH1D, so those lines are held against PH2D and PH2DB
* too. SEL_N is low, as for the unselected side in test mode, so the N side's
* VCM gates (EC, ECB) switch while the P side's VREF gates (ER, ERB) do. The
* LSB sub-arrays' lines carry the extracted block's names (xlg_er), so this
* bench needs the drawn block and fails with --schematic.

.include benches/fixture.spice

vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
.include benches/th_drive.spice

* code 2731, so both line states are loaded
vmcode mcode 0 0.42
vlcode lcode 0 0.43
xth mcode lcode thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 th_drive
vstby stby  0 0
vselp sel_p 0 {vdd}
vseln sel_n 0 0
vraz  raz   0 0

.ic v(outp)={vcm} v(outn)={vcm}

.control
set num_threads=1
save v(vdd) v(xdut.ph1) v(xdut.ph1b) v(xdut.ph1d) v(xdut.ph1db) v(xdut.ph2) v(xdut.ph2b) v(xdut.ph2d) v(xdut.ph2db)
save v(xdut.xmsbp.xlg.er) v(xdut.xmsbp.xlg.erb) v(xdut.xlsbp.xlg_er) v(xdut.xlsbp.xlg_erb)
save v(xdut.xmsbn.xlg.ec) v(xdut.xmsbn.xlg.ecb) v(xdut.xlsbn.xlg_ec) v(xdut.xlsbn.xlg_ecb)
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
meas tran mper_on   when v(xdut.xmsbp.xlg.er)=$&lo   rise=1 td=480n
meas tran mperb_on  when v(xdut.xmsbp.xlg.erb)=$&hi  fall=1 td=480n
meas tran lper_on   when v(xdut.xlsbp.xlg_er)=$&lo   rise=1 td=480n
meas tran lperb_on  when v(xdut.xlsbp.xlg_erb)=$&hi  fall=1 td=480n
meas tran mnec_on   when v(xdut.xmsbn.xlg.ec)=$&lo   rise=1 td=480n
meas tran mnecb_on  when v(xdut.xmsbn.xlg.ecb)=$&hi  fall=1 td=480n
meas tran lnec_on   when v(xdut.xlsbn.xlg_ec)=$&lo   rise=1 td=480n
meas tran lnecb_on  when v(xdut.xlsbn.xlg_ecb)=$&hi  fall=1 td=480n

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
meas tran mper_off  when v(xdut.xmsbp.xlg.er)=$&lo   fall=1 td=730n
meas tran mperb_off when v(xdut.xmsbp.xlg.erb)=$&hi  rise=1 td=730n
meas tran lper_off  when v(xdut.xlsbp.xlg_er)=$&lo   fall=1 td=730n
meas tran lperb_off when v(xdut.xlsbp.xlg_erb)=$&hi  rise=1 td=730n
meas tran mnec_off  when v(xdut.xmsbn.xlg.ec)=$&lo   fall=1 td=730n
meas tran mnecb_off when v(xdut.xmsbn.xlg.ecb)=$&hi  rise=1 td=730n
meas tran lnec_off  when v(xdut.xlsbn.xlg_ec)=$&lo   fall=1 td=730n
meas tran lnecb_off when v(xdut.xlsbn.xlg_ecb)=$&hi  rise=1 td=730n

* Top-plate switches (PH1, PH2 and complements) and bottom-plate switches
* (PH1D, PH2D and complements) must each break before the other phase makes.
* phi1 may start while the phi2d gate is still closing, as the top plate is
* already off the summing node then.
let top21 = (min(p1_on, p1b_on) - max(p2_off, p2b_off)) * 1e9
let top12 = (min(p2_on, p2b_on) - max(p1_off, p1b_off)) * 1e9
let bottom21 = (min(p1d_on, p1db_on) - max(p2d_off, p2db_off)) * 1e9
let bottom12 = (min(p2d_on, p2db_on) - max(p1d_off, p1db_off)) * 1e9

* line gates against phi2d: on only after phi2d is off, off before it makes
let msbp_make = (min(mper_on, mperb_on) - max(p2d_off, p2db_off)) * 1e9
let lsbp_make = (min(lper_on, lperb_on) - max(p2d_off, p2db_off)) * 1e9
let msbn_make = (min(mnec_on, mnecb_on) - max(p2d_off, p2db_off)) * 1e9
let lsbn_make = (min(lnec_on, lnecb_on) - max(p2d_off, p2db_off)) * 1e9
let msbp_break = (min(p2d_on, p2db_on) - max(mper_off, mperb_off)) * 1e9
let lsbp_break = (min(p2d_on, p2db_on) - max(lper_off, lperb_off)) * 1e9
let msbn_break = (min(p2d_on, p2db_on) - max(mnec_off, mnecb_off)) * 1e9
let lsbn_break = (min(p2d_on, p2db_on) - max(lnec_off, lnecb_off)) * 1e9
let line21_ns = min(min(msbp_make, lsbp_make), min(msbn_make, lsbn_make))
let line12_ns = min(min(msbp_break, lsbp_break), min(msbn_break, lsbn_break))
let phase_ns = min(min(top21, top12), min(bottom21, bottom12))
let nonoverlap_ns = min(phase_ns, min(line21_ns, line12_ns))
let early1 = (min(p1d_off, p1db_off) - max(p1_off, p1b_off)) * 1e9
let early2 = (min(p2d_off, p2db_off) - max(p2_off, p2b_off)) * 1e9
let early_ns = min(early1, early2)
echo "top-plate gaps $&top21 ns (phi2 to phi1), $&top12 ns (phi1 to phi2)"
echo "bottom-plate gaps $&bottom21 ns (phi2d to phi1d), $&bottom12 ns (phi1d to phi2d)"
echo "top-plate phase ahead by $&early1 ns (phi1), $&early2 ns (phi2)"
echo "line gates on after phi2d off: MSB P (ER) $&msbp_make ns, LSB P (ER) $&lsbp_make ns, MSB N (EC) $&msbn_make ns, LSB N (EC) $&lsbn_make ns"
echo "line gates off before phi2d on: MSB P (ER) $&msbp_break ns, LSB P (ER) $&lsbp_break ns, MSB N (EC) $&msbn_break ns, LSB N (EC) $&lsbn_break ns"
echo "phase_gap_ns = $&phase_ns"
echo "line_gap21_ns = $&line21_ns"
echo "line_gap12_ns = $&line12_ns"
echo "nonoverlap_ns = $&nonoverlap_ns"
echo "early_ns = $&early_ns"
.endc
.end
