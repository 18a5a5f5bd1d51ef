* run: whole DAC from power-up with the logic acting
* ------------------------------------------------------------------------------
* run.sp  -  power-up, standby release, reset and conversion
* ------------------------------------------------------------------------------
* Supply and references ramp in 1 us, STBY falls at 2 us and RST_N rises at
* 2.5 us. The logic runs in Icarus through d_cosim, clocked by CLKL, with DWA
* on. After the 48 RAZ cycles and 16 more, codes 0, 4095, 2048, 64 and 63 are
* held 5 cycles each from cycle 70; dct_post.py extrapolates each one's
* settled output and compares it, less code 0's, with code x 1 LSB. CODEV
* (1 mV a code) marks the cycles in which the array samples each code. Four
* TH lines are checked against phi1: none may move while it is high. The
* lowest top-node and bridge-node voltages of both sides from power-up are
* printed (min_top_v, min_bridge_v).
* Schematic transistors, with the drawn LSB sub-array extracted. The 48 RAZ
* cycles that the logic imposes set its 95 cycles, which take about
* 5 minutes a corner on one thread (design notes 1.11).

.include spice/msb_array.spice
.include spice/dac_core.spice
.include build/logic/dac_logic_cosim.spice

* supply, references and clock
vdd   vdd       0 pwl(0 0 1u {vdd})
vddl  vddl      0 pwl(0 0 1u {vdd})
vrefp vrefp_src 0 pwl(0 0 1u {vrefp})
vrefn vrefn_src 0 pwl(0 0 1u {vrefn})
vcm   vcm_src   0 pwl(0 0 1u {vcm})
rrefp vrefp_src vrefp 200
rrefn vrefn_src vrefn 200
rcm   vcm_src   vcm   200
vclk  clk_src   0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk  clk_src   clk 50

* standby and reset
vstby stby_src 0 pwl(0 0 1u {vdd} 2u {vdd} 2.002u 0)
rstby stby_src stby 1k
vrst  rst_src  0 pwl(0 0 2.5u 0 2.502u {vdd})
rrst  rst_src  rst_n 1k

* codes and modes
vcode0  code0  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0} 44100n {vdd * 0} 44101n {vdd * 1})
vcode1  code1  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0} 44100n {vdd * 0} 44101n {vdd * 1})
vcode2  code2  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0} 44100n {vdd * 0} 44101n {vdd * 1})
vcode3  code3  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0} 44100n {vdd * 0} 44101n {vdd * 1})
vcode4  code4  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0} 44100n {vdd * 0} 44101n {vdd * 1})
vcode5  code5  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0} 44100n {vdd * 0} 44101n {vdd * 1})
vcode6  code6  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0} 41600n {vdd * 0} 41601n {vdd * 1} 44100n {vdd * 1} 44101n {vdd * 0})
vcode7  code7  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0})
vcode8  code8  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0})
vcode9  code9  0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0})
vcode10 code10 0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0})
vcode11 code11 0 pwl(0 0 36600n {vdd * 0} 36601n {vdd * 1} 41600n {vdd * 1} 41601n {vdd * 0})
vdwa  dwa_en    0 pwl(0 0 1u {vdd})
vtest test_en   0 0
vside test_side 0 0
vtu0  tu0 0 0
vtu1  tu1 0 0
vtu2  tu2 0 0
vtu3  tu3 0 0
vtu4  tu4 0 0
vtu5  tu5 0 0
vcodev codev 0 pwl(0 0 37300n 0.000 37301n 4.095 39800n 4.095 39801n 2.048 42300n 2.048 42301n 0.064 44800n 0.064 44801n 0.063)

* logic and DAC
xlogic clkl rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 dwa_en test_en test_side tu0 tu1 tu2 tu3 tu4 tu5 stby thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 sel_p sel_n raz ready vddl 0 dac_logic_cosim vdd={vdd}
xdut vdd 0 vrefp vrefn vcm clk stby thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 sel_p sel_n raz clkl outp outn dac_core

* loads
cload_p outp 0 5p
cload_n outn 0 5p

* KLU: the extracted LSB sub-array's coupling capacitors made the default
* solver twice as slow. chgtol: ngspice's charge floor of 1e-14 C held the
* step near 40 ps for 6 ns after every clock edge; at 1e-12 C a cycle takes a
* third of the time points, and the figure stays within its scatter over
* chgtol (design notes 1.11).
.options klu chgtol=1e-12

.control
set num_threads=1
save v(outp) v(outn) v(codev) v(raz) v(ready) v(thm0) v(thm40) v(thl0) v(thl21) v(xdut.ph1) v(vdd) i(vdd)
save v(xdut.topp) v(xdut.topn) v(xdut.xlsbp.br) v(xdut.xlsbn.br)
tran 20n 47520n
wrdata dct.txt v(outp) v(outn) v(codev)
wrdata th.txt v(thm0) v(thm40) v(thl0) v(thl21) v(xdut.ph1)
meas tran raz_end when v(raz)=0.9 fall=last
meas tran ready_at when v(ready)=0.9 rise=1
let raz_cycle = raz_end / 500n
let ready_cycle = ready_at / 500n
echo "raz ends in cycle $&raz_cycle, ready in cycle $&ready_cycle"

* output common mode at ready, against the same phase of the last cycle
let out_cm = (v(outp) + v(outn)) / 2
let final_at = ready_at + 500n * floor((47520n - ready_at) / 500n)
meas tran cm_at_ready find out_cm at=$&ready_at
meas tran cm_final find out_cm at=$&final_at
let ready_cm_error = abs(cm_at_ready - cm_final) * 1000
echo "ready_cm_error_mv = $&ready_cm_error"

* analog supply power over the whole cycles after RAZ
let conversion_from = 500n * ceil(raz_end / 500n)
meas tran supply_current avg i(vdd) from=$&conversion_from to=47500n
meas tran supply_volts find v(vdd) at=47500n
let conversion_power = -supply_current * supply_volts * 1000
echo "conversion_power_mw = $&conversion_power"

* lowest top and bridge nodes from power-up, which must stay above VSS - 0.2 V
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
