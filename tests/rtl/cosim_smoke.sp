dac_logic co-simulation smoke test
* ------------------------------------------------------------------------------
* cosim_smoke.sp  -  dac_logic_cosim in test mode and with DWA
* ------------------------------------------------------------------------------

.include ../../build/logic/dac_logic_cosim.spice

* ==============================================================================
* Supplies and clock
* ==============================================================================
.param vdd=1.8

vdd    vdd 0 {vdd}
vss    vss 0 0

* 2 MHz, rising edges at 0.25 us + k x 0.5 us, shaped by 1 kohm and 1 pF
vclock clock_source 0 pulse(0 {vdd} 250n 2n 2n 248n 500n)
rclock clock_source clkl 1k
cclock clkl 0 1p

* ==============================================================================
* Controls, changed while CLKL is low
* ==============================================================================
* reset released at 1.1 us, test mode unit 5 on P, unit 62 on N from 5.1 us,
* code 194 (m = 3, l = 2) with DWA from 8.1 us
vrst_n   rst_n     0 pwl(0 0 1.1u 0 1.102u {vdd})
vtest_en test_en   0 pwl(0 {vdd} 8.1u {vdd} 8.102u 0)
vside    test_side 0 pwl(0 0 5.1u 0 5.102u {vdd})
vdwa_en  dwa_en    0 pwl(0 0 8.1u 0 8.102u {vdd})
vstby    stby      0 0

vtu0     tu0 0 pwl(0 {vdd} 5.1u {vdd} 5.102u 0)
vtu1     tu1 0 pwl(0 0 5.1u 0 5.102u {vdd})
vtu2     tu2 0 {vdd}
vtu3     tu3 0 pwl(0 0 5.1u 0 5.102u {vdd})
vtu4     tu4 0 pwl(0 0 5.1u 0 5.102u {vdd})
vtu5     tu5 0 pwl(0 0 5.1u 0 5.102u {vdd})

vcode1   code1 0 pwl(0 0 8.1u 0 8.102u {vdd})
vcode6   code6 0 pwl(0 0 8.1u 0 8.102u {vdd})
vcode7   code7 0 pwl(0 0 8.1u 0 8.102u {vdd})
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
+ sel_p sel_n raz ready vdd vss dac_logic_cosim vdd={vdd}

* ==============================================================================
* Checks
* ==============================================================================
* Each sample time lies in a clock-high half cycle, well after the outputs
* have moved. Expected units at each time:
*   4.7 us   test mode, P side, unit 5 only
*   7.7 us   test mode, N side, unit 62 only
*   8.95 us  DWA, pointers 0: THM0-2 and THL0-1
*   9.45 us  DWA, pointers 3 and 2: THM3-5 and THL2-3
* raz falls at the 50th edge after reset (25.75 us) and ready rises at the
* 66th (33.75 us).
.option noinit

.control
set num_threads=1
tran 5n 35u
linearize
let half = 0.9
let failures = 0

* sample indices on the 5 ns grid
let t1 = 940
let t2 = 1540
let t3 = 1790
let t4 = 1890

let i = 0
while i < 63
  let msb = v(thm$&i)
  let lsb = v(thl$&i)
  let bad = ((msb[t1] gt half) ne (i eq 5)) + ((msb[t2] gt half) ne (i eq 62))
  let bad = bad + ((msb[t3] gt half) ne (i lt 3))
  let bad = bad + ((msb[t4] gt half) ne ((i ge 3) and (i lt 6)))
  let bad = bad + (lsb[t1] gt half) + (lsb[t2] gt half)
  let bad = bad + ((lsb[t3] gt half) ne (i lt 2))
  let bad = bad + ((lsb[t4] gt half) ne ((i ge 2) and (i lt 4)))
  if bad > 0
    let m1 = msb[t1]
    let m2 = msb[t2]
    let m3 = msb[t3]
    let m4 = msb[t4]
    echo "FAIL unit $&i: THM $&m1 $&m2 $&m3 $&m4"
    let failures = failures + 1
  end
  let i = i + 1
end

let sp = v(sel_p)
let sn = v(sel_n)
let bad = (sp[t1] lt half) + (sn[t1] gt half) + (sp[t2] gt half) + (sn[t2] lt half)
let bad = bad + (sp[t3] lt half) + (sn[t3] lt half)
if bad > 0
  echo "FAIL side select"
  let failures = failures + 1
end

* raz before and after edge 50, ready before and after edge 66
let rz = v(raz)
let rd = v(ready)
let bad = (rz[t1] lt half) + (rz[5140] lt half) + (rz[5240] gt half)
let bad = bad + (rd[6740] gt half) + (rd[6840] lt half)
if bad > 0
  echo "FAIL wake-up"
  let failures = failures + 1
end

if failures > 0
  echo "cosim smoke: FAIL, $&failures failed checks"
  quit 1
end
echo "cosim smoke: PASS"
quit 0
.endc

.end
