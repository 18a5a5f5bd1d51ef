start-up of every self-biased loop of dac_core after a supply ramp and a standby release
* ------------------------------------------------------------------------------
* startup.sp  -  bias, first-stage and output common mode after power-up and standby
* ------------------------------------------------------------------------------
* dac_core itself, with its own clock generator driving the CMFB and no source
* between its blocks, in a fixture built as benches/fixture.spice but with a
* supply that ramps: supply, references, SEL and RAZ rise from 0 in 1 us; the
* clock runs from time zero at 2 MS/s; code 0; RAZ high throughout (the
* logic's reset state). STBY rises at 11.5 us, is held 1 us and falls at
* 12.5 us.
*
* Triggers: the end of the supply ramp (1 us) and the standby release
* (12.5 us). Three loops are judged at the end of every phi2 against their
* values at the operating point (supply up, STBY low, clock held in phi2):
*   bias current, the reference mirror xbias.xmp3     within 5 % of its value
*   first-stage common mode (xa + xb)/2 of the OTA     within 10 mV of its value
*   output common mode (OUTP + OUTN)/2                 within 20 mV of VCM
* A loop's time is the end of the last phi2 at which it was outside its band,
* less the trigger (0 if it never was). Each window runs 10 us past its
* trigger, the plan's start-up budget and half the row's 20 us limit; a loop
* outside its band at any phi2 end of the last 2 us of a window sets
* start_us = 1000, so a loop still moving when its window closes fails
* rather than passing unseen. start_us is the worst of the six times. The
* settled output common mode misses VCM by up to 9 mV (the replica behind
* VCMC), hence its wider band. Schematic transistors but the drawn LSB
* sub-array.
*
* Run time: 22.5 us of dac_core is 45 cycles, 2 to 2.5 minutes a corner on
* one thread with eight runs on the machine (design notes 1.11). The 1 us
* ramp and 1 us standby are as short as the loops allow.

.include spice/msb_array.spice
.include spice/dac_core.spice
.include benches/th_drive.spice

* opmode = 1 holds the supplies at their final values for the operating point
.param opmode=0
.param v0={vdd*opmode} vp0={vrefp*opmode} vn0={vrefn*opmode} vc0={vcm*opmode}

* ==============================================================================
* Fixture
* ==============================================================================

vdd   vdd       0 pwl(0 {v0} 1u {vdd})
vrefp vrefp_src 0 pwl(0 {vp0} 1u {vrefp})
vrefn vrefn_src 0 pwl(0 {vn0} 1u {vrefn})
vcm   vcm_src   0 pwl(0 {vc0} 1u {vcm})
rrefp vrefp_src vrefp 200
rrefn vrefn_src vrefn 200
rcm   vcm_src   vcm   200

* clock, 2 MS/s with 2 ns edges: phi1 in the first half of each cycle, phi2
* ending at k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
rclk clk_src clk 50

* controls
vstby stby  0 pwl(0 0 11.5u 0 11.502u {vdd} 12.5u {vdd} 12.502u 0)
vselp sel_p 0 pwl(0 {v0} 1u {vdd})
vseln sel_n 0 pwl(0 {v0} 1u {vdd})
vraz  raz   0 pwl(0 {v0} 1u {vdd})

* code 0
vmcode mcode 0 0
vlcode lcode 0 0
xth mcode lcode thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 th_drive

* device under test and loads
xdut vdd 0 vrefp vrefn vcm clk stby thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 sel_p sel_n raz clkl outp outn dac_core
cload_p outp 0 5p
cload_n outn 0 5p

.nodeset v(xdut.vbp)={vdd-0.7} v(xdut.vbn)=0.8 v(xdut.xbias.su)=0

* A charge floor of 1e-12 C instead of 1e-14 C frees the step after each
* clock edge, with the same times (design notes 1.11).
.options klu chgtol=1e-12

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating values: supply up, STBY low, clock held in phi2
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
* reset clears the save list
save v(outp) v(outn) v(vdd) v(vcm) v(xdut.xota.xa) v(xdut.xota.xb) v(xdut.cmc) v(xdut.vcmc) @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]

* ------------------------------------------------------------------------------
* Transient: ramp, run, standby, release, run
* ------------------------------------------------------------------------------
tran 20n 22.55u
linearize v(outp) v(outn) v(vcm) v(xdut.xota.xa) v(xdut.xota.xb) @m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id]
let ib_t = abs(@m.xdut.xbias.xmp3.msky130_fd_pr__pfet_01v8_lvt[id])*1e6
let cm1_t = (v(xdut.xota.xa) + v(xdut.xota.xb))/2
let ocm_t = (v(outp) + v(outn))/2 - v(vcm)
let bias_ua = ib_t
let ocm_v = (v(outp) + v(outn))/2
wrdata startup.txt bias_ua ocm_v
let tv = time
let dt = tv[1] - tv[0]

* samples at the end of each phi2 (k x 500 ns less 3 ns)
let ib_band = 0.05*$ib_op
let cm1_band = 10m
let ocm_band = 20m
let worst_us = 0
set fail = 0
foreach trig 1 12.5
  let t_trig = $trig*1u
  let k = ceil(t_trig/500n) + 1
  let kend = floor((t_trig + 10u)/500n)
  let t_late = kend*500n - 2u
  let last_ib = t_trig
  let last_cm1 = t_trig
  let last_ocm = t_trig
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
    if abs(ocm_t[idx]) > ocm_band
      let last_ocm = k*500n
      if ts > t_late
        let late_bad = 1
      end
    end
    let k = k + 1
  end
  let ib_us = (last_ib - t_trig)*1e6
  let cm1_us = (last_cm1 - t_trig)*1e6
  let ocm_us = (last_ocm - t_trig)*1e6
  echo "trigger at $trig us: bias $&ib_us us, first-stage common mode $&cm1_us us, output common mode $&ocm_us us"
  if $trig = 1
    echo "ramp_bias_us = $&ib_us"
    echo "ramp_cm1_us = $&cm1_us"
    echo "ramp_ocm_us = $&ocm_us"
  else
    echo "release_bias_us = $&ib_us"
    echo "release_cm1_us = $&cm1_us"
    echo "release_ocm_us = $&ocm_us"
  end
  let ie = floor((kend*500n - 3n)/dt + 0.5)
  let ib_end = ib_t[ie]
  let cm1_end_mv = (cm1_t[ie] - $cm1_op)*1000
  let ocm_end_mv = ocm_t[ie]*1000
  echo "  at the end of its window: bias $&ib_end uA, first-stage common mode $&cm1_end_mv mV from its operating value, output common mode $&ocm_end_mv mV from VCM"
  if late_bad = 1
    echo "a loop is outside its band in the last 2 us of the window after the trigger at $trig us"
    set fail = 1
  end
  if ib_us > worst_us
    let worst_us = ib_us
  end
  if cm1_us > worst_us
    let worst_us = cm1_us
  end
  if ocm_us > worst_us
    let worst_us = ocm_us
  end
end
if $fail = 1
  let worst_us = 1000
end
echo "start_us = $&worst_us"
.endc
.end
