loop gain of the OTA in its phi2 feedback network
* ------------------------------------------------------------------------------
* loop.sp  -  differential and common-mode loop gain
* ------------------------------------------------------------------------------
.include spice/bias.spice
.include spice/ota.spice
.include spice/cmfb.spice

* ==============================================================================
* Supplies, references and static phi2
* ==============================================================================

vdd   vdd  0 {vdd}
vstby stby 0 0
vvcm  vcms 0 {vcm}
rvcm  vcms vcm 200

vph1  ph1  0 0
vph1b ph1b 0 {vdd}
vph2  ph2  0 {vdd}
vph2b ph2b 0 0

* ==============================================================================
* Circuit
* ==============================================================================

xbias stby vbp vbn vcasp vcasn vcmi vcmc vdd 0 bias
xota  sump sumn drvp drvn cmc vbp vbn vcasp vcasn stby vdd vdd 0 ota
xcmfb outp outn vcm vcmc cmc ph1 ph1b ph2 ph2b vdd 0 cmfb

* Tian probes between the OTA outputs and everything they drive
vprp drvp outp dc 0 ac 0
iprp 0 drvp dc 0 ac 0
vprn drvn outn dc 0 ac 0
iprn 0 drvn dc 0 ac 0

* array (64 Cu) and Cf (64 Cu) from each output to its summing node
xcap outp sump sky130_fd_pr__cap_mim_m3_1 w=41.05 l=41.05
xcfp outp sump sky130_fd_pr__cap_mim_m3_1 w=41.05 l=41.05
xcan outn sumn sky130_fd_pr__cap_mim_m3_1 w=41.05 l=41.05
xcfn outn sumn sky130_fd_pr__cap_mim_m3_1 w=41.05 l=41.05

* top-plate and switch parasitic of each summing node, and the loads
cpp sump 0 0.2p
cpn sumn 0 0.2p
clp outp 0 5p
cln outn 0 5p

* Charge sets the summing nodes and CMC in phi2, so nothing defines them at DC.
* High-value paths give them their settled values (VCMI, and VCMC plus the output
* common-mode error) with poles far below the band of interest.
rdcp sump vcmi 1e12
rdcn sumn vcmi 1e12
bcmc cmcdc 0 v = v(vcmc) + (v(outp) + v(outn))/2 - v(vcm)
rcmc cmcdc cmc 1e8

* keep the operating point away from the reference's zero-current state
.nodeset v(vbp)={vdd-0.7} v(vbn)=0.8 v(xbias.su)=0

.control
set num_threads=1
save all

op
let vout_cm = (v(outp) + v(outn))/2
let supply_ma = -i(vdd)*1e3
print vout_cm v(vcmi) v(vcmc) v(cmc) v(xota.xa) v(xota.cm1) v(xota.fa) v(xota.tail) v(vbp) v(vbn) v(vcasp) v(vcasn) v(xota.la)
print supply_ma

* ------------------------------------------------------------------------------
* Four injections: differential voltage and current, common-mode voltage and current
* ------------------------------------------------------------------------------
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 10 2g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 10 2g
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 10 2g
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 10 2g

* Tian's formula on the P half of each injection pair
let tdm = -1/(1 - 1/(2*(ac1.i(vprp)*ac2.v(drvp) - ac1.v(drvp)*ac2.i(vprp)) + ac1.v(drvp) + ac2.i(vprp)))
let tcm = -1/(1 - 1/(2*(ac3.i(vprp)*ac4.v(drvp) - ac3.v(drvp)*ac4.i(vprp)) + ac3.v(drvp) + ac4.i(vprp)))
let freq = real(frequency)
let npts = length(freq)

* ------------------------------------------------------------------------------
* Last unity crossing and the phase there
* ------------------------------------------------------------------------------
* A loop whose gain never falls through unity keeps the failing defaults.
let mdm = mag(tdm)
let pdm = 180/pi*cph(tdm)
let mcm = mag(tcm)
let pcm = 180/pi*cph(tcm)
let pm_deg = -180
let ugf_mhz = 0
let cm_pm_deg = -180
let cm_ugf_mhz = 0
let k = 0
while k < npts - 1
  if mdm[k] >= 1 & mdm[k+1] < 1
    let a = ln(mdm[k])/(ln(mdm[k]) - ln(mdm[k+1]))
    let ugf_mhz = exp(ln(freq[k]) + a*(ln(freq[k+1]) - ln(freq[k])))/1e6
    let pm_deg = 180 + pdm[k] + a*(pdm[k+1] - pdm[k])
  end
  if mcm[k] >= 1 & mcm[k+1] < 1
    let a = ln(mcm[k])/(ln(mcm[k]) - ln(mcm[k+1]))
    let cm_ugf_mhz = exp(ln(freq[k]) + a*(ln(freq[k+1]) - ln(freq[k])))/1e6
    let cm_pm_deg = 180 + pcm[k] + a*(pcm[k+1] - pcm[k])
  end
  let k = k + 1
end
if mdm[0] < 1
  echo "differential loop gain below unity at 10 Hz"
  let pm_deg = -180
end
if mcm[0] < 1
  echo "common-mode loop gain below unity at 10 Hz"
  let cm_pm_deg = -180
end
if ugf_mhz = 0
  echo "differential loop gain never crosses unity"
end
if cm_ugf_mhz = 0
  echo "common-mode loop gain never crosses unity"
end

let gain_db = db(mdm[0])
let cm_gain_db = db(mcm[0])
let pdm_low = pdm[0]
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_gain_db = $&cm_gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
print pdm_low
.endc
.end
