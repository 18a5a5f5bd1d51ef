start-up of the bias reference with the OTA and CMFB as its load
* ------------------------------------------------------------------------------
* startup.sp  -  bias start-up after supply ramps and standby
* ------------------------------------------------------------------------------
.include spice/bias.spice
.include spice/ota.spice
.include spice/cmfb.spice

* opmode = 1 holds every source at its final value for the reference point
.param opmode=0 tr=1u sbmode=0 tsb=10u
.param v0={vdd*opmode} sbhi={vdd*sbmode*(1-opmode)}

* ==============================================================================
* Supplies and controls
* ==============================================================================

* the bias block has its own supply source, so its current is the figure
vddb  vddb 0 pwl(0 {v0} {tr} {vdd})
vdda  vdda 0 pwl(0 {v0} {tr} {vdd})
vstby stby 0 pwl(0 {sbhi} {tsb} {sbhi} {tsb+2n} 0)
vvcm  vcms 0 pwl(0 0 {tr} {vcm})
rvcm  vcms vcm 200

* 2 MHz non-overlapping phases that follow the supply
vclk1 clk1 0 pulse(0 1 0 2n 2n 226n 500n)
vclk2 clk2 0 pulse(0 1 250n 2n 2n 226n 500n)
bph1  ph1  0 v = v(clk1)*v(vdda)
bph1b ph1b 0 v = (1 - v(clk1))*v(vdda)
bph2  ph2  0 v = v(clk2)*v(vdda)
bph2b ph2b 0 v = (1 - v(clk2))*v(vdda)

* ==============================================================================
* Circuit
* ==============================================================================

xbias stby vbp vbn vcasp vcasn vcmi vcmc vddb 0 bias
xota  vcmi vcmi outp outn cmc vbp vbn vcasp vcasn stby vdda vdda 0 ota
xcmfb outp outn vcm vcmc cmc ph1 ph1b ph2 ph2b vdda 0 cmfb
clp outp 0 5p
cln outn 0 5p

.nodeset v(vbp)={vdd-0.7} v(vbn)=0.8 v(xbias.su)=0

.control
set num_threads=1
save time vddb#branch vdda#branch stby vbp vbn xbias.su vcmi vcmc vcasp vcasn cmc xota.xa xota.cm1 outp

* ------------------------------------------------------------------------------
* Final value: operating point in the running state
* ------------------------------------------------------------------------------
alterparam opmode=1
reset
op
let ifinal_ua = -i(vddb)*1e6
let design_ua = 50
set op_ok = 1
if abs(ifinal_ua - design_ua) > 0.5*design_ua
  echo "bias current of the operating point is not the design current"
  set op_ok = 0
end
if v(xbias.su) > 0.2
  echo "start-up device still active at the operating point"
  set op_ok = 0
end
echo "ib_final_ua = $&ifinal_ua"
set ifinal = "$&ifinal_ua"
alterparam opmode=0

* ------------------------------------------------------------------------------
* Runs: 1 us ramp, 1 ms ramp, standby release
* ------------------------------------------------------------------------------
alterparam tr=1u
reset
tran 5n 30u
set tstart = 0.99
set name = ramp_1us
* last entry into the 5 % band
let ib = -vddb#branch*1e6
let tv = time*1e6
let n = length(tv)
let band = 0.05*$ifinal
let settle_us = 0
let k = n - 2
let found = 0
while k >= 0
  if found = 0
    if abs(ib[k] - $ifinal) > band
      let settle_us = tv[k+1] - $tstart
      let found = 1
    end
  end
  let k = k - 1
end
if settle_us < 0
  let settle_us = 0
end
if abs(ib[n-1] - $ifinal) > band
  echo "$name: bias current ends outside 5 % of its final value"
  let settle_us = 1000
end
let ib_end = ib[n-1]
let cmc_end = cmc[n-1]
let xa_end = xota.xa[n-1]
let cm1_end = xota.cm1[n-1]
let outp_end = outp[n-1]
print cmc_end xa_end cm1_end outp_end
echo "$name settles $&settle_us us after its start, ending at $&ib_end uA"
set t1 = "$&settle_us"

alterparam tr=1m
reset
tran 20n 1.03m
set tstart = 990
set name = ramp_1ms
* last entry into the 5 % band
let ib = -vddb#branch*1e6
let tv = time*1e6
let n = length(tv)
let band = 0.05*$ifinal
let settle_us = 0
let k = n - 2
let found = 0
while k >= 0
  if found = 0
    if abs(ib[k] - $ifinal) > band
      let settle_us = tv[k+1] - $tstart
      let found = 1
    end
  end
  let k = k - 1
end
if settle_us < 0
  let settle_us = 0
end
if abs(ib[n-1] - $ifinal) > band
  echo "$name: bias current ends outside 5 % of its final value"
  let settle_us = 1000
end
let ib_end = ib[n-1]
let cmc_end = cmc[n-1]
let xa_end = xota.xa[n-1]
let cm1_end = xota.cm1[n-1]
let outp_end = outp[n-1]
print cmc_end xa_end cm1_end outp_end
echo "$name settles $&settle_us us after its start, ending at $&ib_end uA"
set t2 = "$&settle_us"

alterparam tr=10n
alterparam sbmode=1
alterparam tsb=10u
reset
tran 5n 40u
set tstart = 10
set name = standby_release
* last entry into the 5 % band
let ib = -vddb#branch*1e6
let tv = time*1e6
let n = length(tv)
let band = 0.05*$ifinal
let settle_us = 0
let k = n - 2
let found = 0
while k >= 0
  if found = 0
    if abs(ib[k] - $ifinal) > band
      let settle_us = tv[k+1] - $tstart
      let found = 1
    end
  end
  let k = k - 1
end
if settle_us < 0
  let settle_us = 0
end
if abs(ib[n-1] - $ifinal) > band
  echo "$name: bias current ends outside 5 % of its final value"
  let settle_us = 1000
end
let ib_end = ib[n-1]
let cmc_end = cmc[n-1]
let xa_end = xota.xa[n-1]
let cm1_end = xota.cm1[n-1]
let outp_end = outp[n-1]
print cmc_end xa_end cm1_end outp_end
echo "$name settles $&settle_us us after its start, ending at $&ib_end uA"
set t3 = "$&settle_us"
meas tran standby_a avg vddb#branch from=6u to=9.5u
meas tran standby_b avg vdda#branch from=6u to=9.5u
let standby_ua = -(standby_a + standby_b)*1e6
echo "standby_ua = $&standby_ua"

let worst_us = $t1
if $t2 > worst_us
  let worst_us = $t2
end
if $t3 > worst_us
  let worst_us = $t3
end
if $op_ok = 0
  let worst_us = 1000
end
echo "start_us = $&worst_us"
.endc
.end
