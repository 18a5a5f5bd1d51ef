* step: full-scale code step, error at the end of phi2
* ------------------------------------------------------------------------------
* step.sp  -  settling after a full-scale code step
* ------------------------------------------------------------------------------
* Cycle 0 clears Cf with RAZ at code 0. Cycle 1 steps to code 4095 and cycle 2
* back to code 0, each code reaching the TH lines at the CLKL rise before
* the cycle. Each phi2 end is compared with the charge-sharing value
* (Q_A + Cf V_prev) / (C_A + Cf), from the output simulated at the end of the
* phi1 before it. Cu and Cf are read from the MSB sub-array and Cf array. The
* LSB sub-array may be the extracted block, whose devices have no schematic
* names, so its weights are measured on a second instance, xlsbm. The
* lowest voltage of each side's top node and bridge node over the run is
* printed (min_top_v, min_bridge_v).

.include benches/fixture.spice

* clock, 2 MS/s with 2 ns edges: phi1 in the first half of each cycle, phi2
* ending just after k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
.include benches/th_drive.spice

* codes and controls
vmcode mcode 0 pwl(0 0 100n 0 101n 0.63 600n 0.63 601n 0)
vlcode lcode 0 pwl(0 0 100n 0 101n 0.63 600n 0.63 601n 0)
xlatch clkl mcode lcode mheld lheld code_latch
xth mheld lheld thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 th_drive
vstby stby  0 0
vselp sel_p 0 {vdd}
vseln sel_n 0 {vdd}
vraz  raz   0 pwl(0 {vdd} 300n {vdd} 301n 0)

* LSB sub-array weights
* All 63 units selected, TOP held at the operating-point VCMI, the charge
* into TOP integrated on QTOP (1 V a pC). The bridge is reset until 100 ns. VREFM
* steps 0.3 V at 200 ns in the sampling position, which gives the weight of
* code 63; from 420 ns every bottom plate is on OUTM, which steps 0.3 V at
* 600 ns and gives the weight of the whole sub-array.
xvcmim xdut.vcmi vcmim vcmi_held
vtopm  topm  vcmim 0
fqtop  0 qtop vtopm 1
cqtop  qtop 0 1p
rqtop  qtop 0 1e15
vrefm  vrefm 0 pwl(0 {vcm} 200n {vcm} 202n {vcm + 0.3})
voutm  outm  0 pwl(0 {vcm} 600n {vcm} 602n {vcm + 0.3})
vcmm   vcmm  0 {vcm}
vonm   onm   0 {vdd}
vph1m  ph1m  0 pwl(0 {vdd} 100n {vdd} 102n 0)
vph1dm ph1dm 0 pwl(0 {vdd} 400n {vdd} 402n 0)
vph1bm ph1bm 0 pwl(0 0 400n 0 402n {vdd})
vph2dm ph2dm 0 pwl(0 0 420n 0 422n {vdd})
vph2bm ph2bm 0 pwl(0 {vdd} 420n {vdd} 422n 0)
xlsbm vdd 0 topm outm vrefm vcmm vcmim onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm onm 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 onm ph1m ph1dm ph1bm ph2dm ph2bm lsb_array

xstart xdut.sump xdut.sumn xdut.xlsbp.br xdut.xlsbn.br outp outn xdut.cmc xdut.vcmi xdut.vcmc settled_start

* The extracted LSB sub-array's coupling capacitors made the default solver
* twice as slow as KLU.
.options klu

.control
set num_threads=1
save v(outp) v(outn) v(qtop) v(xdut.topp) v(xdut.topn) v(xdut.xlsbp.br) v(xdut.xlsbn.br)
tran 20n 1.55u
let vout = v(outp) - v(outn)
wrdata step.txt vout

* ends of phi1 (previous output) and phi2, cycles 1 and 2
meas tran p1 find v(outp) at=748n
meas tran n1 find v(outn) at=748n
meas tran p2 find v(outp) at=997n
meas tran n2 find v(outn) at=997n
meas tran p3 find v(outp) at=1248n
meas tran n3 find v(outn) at=1248n
meas tran p4 find v(outp) at=1497n
meas tran n4 find v(outn) at=1497n

* LSB sub-array weights, before and after each step
meas tran q0 find v(qtop) at=190n
meas tran q1 find v(qtop) at=390n
meas tran q2 find v(qtop) at=590n
meas tran q3 find v(qtop) at=790n
let weight_code = (q1 - q0) * 1p / 0.3
let weight_all  = (q3 - q2) * 1p / 0.3

* capacitors of the corner
* The MSB unit is its MIM and its plate-to-plate wire load, which moves
* with the bottom plate.
let cu = @c.xdut.xmsbp.xc0.c1[capacitance] + @c.xdut.xmsbp.cw_plate0[capacitance]
let cf = 4 * @c.xdut.xcf.xcfp0.c1[capacitance]
let ca = 63 * cu + weight_all
let qa = 0.6 * (63 * cu + weight_code)
let code_units = weight_code / cu
let all_units = weight_all / cu
echo "LSB sub-array weights in units of the MSB unit: code 63 $&code_units, all $&all_units"
let ratio = ca / cf
echo "array to feedback capacitance $&ratio"

* errors against the charge-sharing values
let lsb = 0.6 / 4096
let up   = (p2 - n2) - (qa + cf * (p1 - n1)) / (ca + cf)
let down = (p4 - n4) - cf * (p3 - n3) / (ca + cf)
let worst = max(abs(up), abs(down)) / lsb
echo "settle_error_lsb = $&worst"
let up_lsb = up / lsb
let down_lsb = down / lsb
echo "settle_up_lsb = $&up_lsb"
echo "settle_down_lsb = $&down_lsb"
let cm = max(abs((p2 + n2) / 2 - 0.8), abs((p4 + n4) / 2 - 0.8)) * 1000
echo "out_cm_error_mv = $&cm"

* lowest top and bridge nodes, which must stay above VSS - 0.2 V
meas tran min_topp_v min v(xdut.topp)
meas tran min_topn_v min v(xdut.topn)
meas tran min_bridgep_v min v(xdut.xlsbp.br)
meas tran min_bridgen_v min v(xdut.xlsbn.br)
let low_top = min(min_topp_v, min_topn_v)
let low_bridge = min(min_bridgep_v, min_bridgen_v)
echo "min_top_v = $&low_top"
echo "min_bridge_v = $&low_bridge"
.endc
.end
