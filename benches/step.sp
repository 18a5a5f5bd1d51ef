* step: full-scale code step, error at the end of phi2
* ------------------------------------------------------------------------------
* step.sp  -  settling after a full-scale code step
* ------------------------------------------------------------------------------
* Cycle 0 clears Cf with RAZ at code 0. Cycle 1 steps to code 4095 and cycle 2
* back to code 0. Each phi2 end is compared with the charge-sharing value
* (Q_A + Cf V_prev) / (C_A + Cf), from the output simulated at the end of the
* phi1 before it. Q_A and C_A come from the corner's own Cu, Cs and Cf, with
* the 20 fF of bridge wiring that Cs is sized for: the edge growth of the MIM
* plates moves C_A / Cf by up to 3 % across corners. Schematic transistors.

.include benches/fixture.spice

* clock, 2 MS/s with 2 ns edges: phi1 in the first half of each cycle, phi2
* ending just after k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
.include benches/th_drive.spice

* codes and controls
vmcode mcode 0 pwl(0 0 300n 0 301n 0.63 800n 0.63 801n 0)
vlcode lcode 0 pwl(0 0 300n 0 301n 0.63 800n 0.63 801n 0)
xth mcode lcode thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 th_drive
vstby stby  0 0
vselp sel_p 0 {vdd}
vseln sel_n 0 {vdd}
vraz  raz   0 pwl(0 {vdd} 300n {vdd} 301n 0)

.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sump)=0.4 v(xdut.sumn)=0.4

.control
set num_threads=1
save v(outp) v(outn)
tran 20n 1.55u

* ends of phi1 (previous output) and phi2, cycles 1 and 2
meas tran p1 find v(outp) at=748n
meas tran n1 find v(outn) at=748n
meas tran p2 find v(outp) at=997n
meas tran n2 find v(outn) at=997n
meas tran p3 find v(outp) at=1248n
meas tran n3 find v(outn) at=1248n
meas tran p4 find v(outp) at=1497n
meas tran n4 find v(outn) at=1497n

* capacitors of the corner
let cu = @c.xdut.xmsbp.xc0.c1[capacitance]
let cs = @c.xdut.xlsbp.xcs.c1[capacitance]
let cf = 4 * @c.xdut.xcf.xcfp0.c1[capacitance]
let cp = 20e-15
let ca = 63 * cu + cs * (64 * cu + cp) / (64 * cu + cp + cs)
let qa = 0.6 * (63 * cu + cs * 63 * cu / (64 * cu + cp + cs))

let lsb = 0.6 / 4096
let up   = (p2 - n2) - (qa + cf * (p1 - n1)) / (ca + cf)
let down = (p4 - n4) - cf * (p3 - n3) / (ca + cf)
let ratio = ca / cf
echo "array to feedback capacitance $&ratio"
let worst = max(abs(up), abs(down)) / lsb
echo "settle_error_lsb = $&worst"
let up_lsb = up / lsb
let down_lsb = down / lsb
echo "settle_up_lsb = $&up_lsb"
echo "settle_down_lsb = $&down_lsb"
let cm = max(abs((p2 + n2) / 2 - 0.8), abs((p4 + n4) / 2 - 0.8)) * 1000
echo "out_cm_error_mv = $&cm"
.endc
.end
