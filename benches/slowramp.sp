start-up of dac_core after a 1 ms supply ramp with the clock stopped
* ------------------------------------------------------------------------------
* slowramp.sp  -  dac_core through a slow supply ramp
* ------------------------------------------------------------------------------
* dac_core itself, in the fixture of benches/startup.sp: supply, references,
* SEL and RAZ rise from 0 in 1 ms while CLK is held low, which leaves the
* clock generator in phi2; the clock starts at the end of the ramp and runs
* 20 us. Code 0, RAZ high throughout (the logic's reset state), STBY low.
*
* The loops are judged as in benches/startup.sp, against their operating
* values (supply up, clock held in phi2):
*   bias current, the reference mirror xbias.xmp3     within 5 % of its value
*   first-stage common mode (xa + xb)/2 of the OTA     within 10 mV of its value
*   output common mode (OUTP + OUTN)/2                 within 20 mV of VCM
* The bias current and the first-stage common mode are timed from VDD within
* 1 % of its final value, and the output common mode from the first clock
* edge, since the switched CMFB and the top-plate reset act only once the
* clock runs. A loop's time is the last sample at which it was outside its
* band, less its trigger (0 if it never was). Samples are taken every 500 ns
* at the phi2 ends, and in the held phi2 before the clock starts. A loop
* outside its band at any sample of the last 2 us sets start_us = 1000.
* Schematic transistors but the drawn LSB sub-array.
*
* Run time: the held clock lets the ramp run on steps of up to 2 us (about
* 500 points); the 40 clocked cycles take most of the run.

.include spice/msb_array.spice
.include spice/dac_core.spice
.include benches/th_drive.spice

* opmode = 1 holds the supplies at their final values for the operating point
.param opmode=0
.param v0={vdd*opmode} vp0={vrefp*opmode} vn0={vrefn*opmode} vc0={vcm*opmode}

* ==============================================================================
* Fixture
* ==============================================================================

vdd   vdd       0 pwl(0 {v0} 1m {vdd})
vrefp vrefp_src 0 pwl(0 {vp0} 1m {vrefp})
vrefn vrefn_src 0 pwl(0 {vn0} 1m {vrefn})
vcm   vcm_src   0 pwl(0 {vc0} 1m {vcm})
rrefp vrefp_src vrefp 200
rrefn vrefn_src vrefn 200
rcm   vcm_src   vcm   200

* clock low until the ramp ends, then 2 MS/s with phi2 ending at k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 1m 2n 2n 248n 500n)
rclk clk_src clk 50

* controls
vstby stby  0 0
vselp sel_p 0 pwl(0 {v0} 1m {vdd})
vseln sel_n 0 pwl(0 {v0} 1m {vdd})
vraz  raz   0 pwl(0 {v0} 1m {vdd})

* code 0
vmcode mcode 0 0
vlcode lcode 0 0
xth mcode lcode thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 th_drive

* device under test and loads
xdut vdd 0 vrefp vrefn vcm clk stby thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 sel_p sel_n raz clkl outp outn dac_core
cload_p outp 0 5p
cload_n outn 0 5p

.nodeset v(xdut.vbp)={vdd-0.7} v(xdut.vbn)=0.8 v(xdut.xbias.su)=0

.options klu chgtol=1e-12

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating values: supply up, clock held in phi2
* ------------------------------------------------------------------------------
alterparam opmode=1
reset
op
let ib = abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let cm1 = (v(xdut.xota.xa) + v(xdut.xota.xb))/2
set ib_op = "$&ib"
set cm1_op = "$&cm1"
echo "ib_op_ua = $&ib"
echo "cm1_op_v = $&cm1"
alterparam opmode=0
reset
save v(outp) v(outn) v(vdd) v(vcm) v(xdut.xota.xa) v(xdut.xota.xb) @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]

* ------------------------------------------------------------------------------
* Transient: ramp with the clock held, then 20 us clocked
* ------------------------------------------------------------------------------
tran 20n 1.02m 0 2u
let vtrig = 0.99*v(vdd)[length(v(vdd)) - 1]
meas tran t_trig when v(vdd)=$&vtrig rise=1
set trig_v = "$&t_trig"
linearize v(outp) v(outn) v(vcm) v(xdut.xota.xa) v(xdut.xota.xb) @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
let ib_t = abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let cm1_t = (v(xdut.xota.xa) + v(xdut.xota.xb))/2
let ocm_t = (v(outp) + v(outn))/2 - v(vcm)
let tv = time
let dt = tv[1] - tv[0]
let npts = length(tv)
let t_trig = $trig_v
echo "$&npts linearized points"

* samples every 500 ns, 3 ns before each phi2 end
let t_clock = 1m
let t_end = 1.02m
let t_late = t_end - 2u
let ib_band = 0.05*$ib_op
let cm1_band = 10m
let ocm_band = 20m
let k = ceil(t_trig/500n) + 1
let kend = floor(t_end/500n)
let last_ib = t_trig
let last_cm1 = t_trig
let last_ocm = t_clock
let late_bad = 0
while k <= kend
  let ts = k*500n - 3n
  let idx = floor(ts/dt + 0.5)
  if abs(ib_t[idx] - $ib_op) > ib_band
    let last_ib = k*500n
    if ts > t_late
      let late_bad = 1
    end
  end
  if abs(cm1_t[idx] - $cm1_op) > cm1_band
    let last_cm1 = k*500n
    if ts > t_late
      let late_bad = 1
    end
  end
  if ts > t_clock
    if abs(ocm_t[idx]) > ocm_band
      let last_ocm = k*500n
      if ts > t_late
        let late_bad = 1
      end
    end
  end
  let k = k + 1
end

let bias_us = (last_ib - t_trig)*1e6
let cm1_us = (last_cm1 - t_trig)*1e6
let ocm_us = (last_ocm - t_clock)*1e6
let trig_us = t_trig*1e6
echo "VDD within 1 % of final at $&trig_us us"
echo "bias_us = $&bias_us"
echo "cm1_us = $&cm1_us"
echo "ocm_us = $&ocm_us"

* values at the trigger and at the end
let it = floor(t_trig/dt + 0.5)
let ie = floor((kend*500n - 3n)/dt + 0.5)
let ib_trig = ib_t[it]
let cm1_trig_mv = (cm1_t[it] - $cm1_op)*1000
let ocm_trig_mv = ocm_t[it]*1000
let ib_end = ib_t[ie]
let cm1_end_mv = (cm1_t[ie] - $cm1_op)*1000
let ocm_end_mv = ocm_t[ie]*1000
echo "at the trigger: bias $&ib_trig uA, first-stage common mode $&cm1_trig_mv mV from its operating value, output common mode $&ocm_trig_mv mV from VCM"
echo "at the end: bias $&ib_end uA, first-stage common mode $&cm1_end_mv mV from its operating value, output common mode $&ocm_end_mv mV from VCM"

let start_us = max(max(bias_us, cm1_us), ocm_us)
if late_bad = 1
  echo "a loop is outside its band in the last 2 us"
  let start_us = 1000
end
echo "start_us = $&start_us"
.endc
.end
