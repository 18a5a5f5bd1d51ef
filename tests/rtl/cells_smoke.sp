dac_logic standard-cell netlist smoke test
* ------------------------------------------------------------------------------
* cells_smoke.sp  -  dac_logic_cells clocked, then held with clock stopped
* ------------------------------------------------------------------------------

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include ../../build/logic/dac_logic_cells.spice

* ==============================================================================
* Supplies and clock
* ==============================================================================
.param vdd=1.8
.temp 27

vdd    vdd 0 {vdd}
vss    vss 0 0

* eight 2 MHz cycles, rising edges at 0.25 us + k x 0.5 us, then stopped low
vclock clock_source 0 pwl(0 0 0.250u 0 0.252u {vdd} 0.500u {vdd} 0.502u 0
+ 0.750u 0 0.752u {vdd} 1.000u {vdd} 1.002u 0 1.250u 0 1.252u {vdd} 1.500u {vdd}
+ 1.502u 0 1.750u 0 1.752u {vdd} 2.000u {vdd} 2.002u 0 2.250u 0 2.252u {vdd}
+ 2.500u {vdd} 2.502u 0 2.750u 0 2.752u {vdd} 3.000u {vdd} 3.002u 0 3.250u 0
+ 3.252u {vdd} 3.500u {vdd} 3.502u 0 3.750u 0 3.752u {vdd} 4.000u {vdd} 4.002u 0)
rclock clock_source clkl 1k
cclock clkl 0 100f

* ==============================================================================
* Controls, changed while CLKL is low
* ==============================================================================
* reset released at 0.6 us, test mode unit 5 on P, then code 194 (m = 3,
* l = 2) with DWA from 2.1 us
vrst_n   rst_n     0 pwl(0 0 0.6u 0 0.602u {vdd})
vtest_en test_en   0 pwl(0 {vdd} 2.1u {vdd} 2.102u 0)
vdwa_en  dwa_en    0 pwl(0 0 2.1u 0 2.102u {vdd})
vside    test_side 0 0
vstby    stby      0 0

vtu0     tu0 0 {vdd}
vtu1     tu1 0 0
vtu2     tu2 0 {vdd}
vtu3     tu3 0 0
vtu4     tu4 0 0
vtu5     tu5 0 0

vcode1   code1  0 pwl(0 0 2.1u 0 2.102u {vdd})
vcode6   code6  0 pwl(0 0 2.1u 0 2.102u {vdd})
vcode7   code7  0 pwl(0 0 2.1u 0 2.102u {vdd})
vcode0   code0  0 0
vcode2   code2  0 0
vcode3   code3  0 0
vcode4   code4  0 0
vcode5   code5  0 0
vcode8   code8  0 0
vcode9   code9  0 0
vcode10  code10 0 0
vcode11  code11 0 0

* ==============================================================================
* Logic under test
* ==============================================================================
xlogic clkl rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ code10 code11 dwa_en test_en test_side tu0 tu1 tu2 tu3 tu4 tu5 stby
+ thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13
+ thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25
+ thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37
+ thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49
+ thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62
+ thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13
+ thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25
+ thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37
+ thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49
+ thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62
+ sel_p sel_n raz ready vdd vss dac_logic_cells

* ==============================================================================
* Checks
* ==============================================================================
* Expected units, sampled 0.2 us after each edge:
*   1.95 us  test mode, P side, unit 5 only
*   2.95 us  DWA, pointers 0: THM0-2 and THL0-1
*   3.45 us  DWA, pointers 3 and 2: THM3-5 and THL2-3
*   5.9 us   clock stopped since 4 us: THM6-8 and THL4-5, every output
*            within 10 % of a rail
.option noinit

.control
set num_threads=1
save clkl rst_n raz ready sel_p sel_n thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7
+ thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20
+ thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33
+ thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46
+ thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59
+ thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11
+ thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24
+ thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37
+ thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50
+ thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62
+ vdd#branch
tran 10n 6u
linearize
let half = 0.9
let low = 0.18
let high = 1.62
let failures = 0
let railed = 0

* sample indices on the 10 ns grid
let t1 = 195
let t2 = 295
let t3 = 345
let t4 = 590

let i = 0
while i < 63
  let msb = v(thm$&i)
  let lsb = v(thl$&i)
  let bad = ((msb[t1] gt half) ne (i eq 5)) + ((msb[t2] gt half) ne (i lt 3))
  let bad = bad + ((msb[t3] gt half) ne ((i ge 3) and (i lt 6)))
  let bad = bad + ((msb[t4] gt half) ne ((i ge 6) and (i lt 9)))
  let bad = bad + (lsb[t1] gt half) + ((lsb[t2] gt half) ne (i lt 2))
  let bad = bad + ((lsb[t3] gt half) ne ((i ge 2) and (i lt 4)))
  let bad = bad + ((lsb[t4] gt half) ne ((i ge 4) and (i lt 6)))
  if bad > 0
    let m1 = msb[t1]
    let m2 = msb[t2]
    let m3 = msb[t3]
    let m4 = msb[t4]
    echo "FAIL unit $&i: THM $&m1 $&m2 $&m3 $&m4"
    let failures = failures + 1
  end
  let railed = railed + ((msb[t4] gt low) and (msb[t4] lt high))
  let railed = railed + ((lsb[t4] gt low) and (lsb[t4] lt high))
  let i = i + 1
end

let sp = v(sel_p)
let sn = v(sel_n)
let rz = v(raz)
let bad = (sp[t1] lt half) + (sn[t1] gt half) + (sp[t3] lt half) + (sn[t3] lt half)
let bad = bad + (rz[t1] lt half) + (rz[t4] lt half)
if bad > 0
  echo "FAIL side select or raz"
  let failures = failures + 1
end

let rd = v(ready)
let railed = railed + ((sp[t4] gt low) and (sp[t4] lt high))
let railed = railed + ((sn[t4] gt low) and (sn[t4] lt high))
let railed = railed + ((rz[t4] gt low) and (rz[t4] lt high))
let railed = railed + ((rd[t4] gt low) and (rd[t4] lt high))
echo "outputs_off_rail = $&railed"
if railed > 0
  let failures = failures + 1
end

* supply current with the clock stopped, 5 to 6 us
meas tran idle_ua avg vdd#branch from=5u to=6u
let idle_ua = -idle_ua * 1e6
echo "idle_current_ua = $&idle_ua"

if failures > 0
  echo "cells smoke: FAIL, $&failures failed checks"
  quit 1
end
echo "cells smoke: PASS"
quit 0
.endc

.end
