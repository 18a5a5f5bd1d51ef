loop gain of the OTA in the converter's own phi2 network
* ------------------------------------------------------------------------------
* loop.sp  -  differential and common-mode loop gain on the real phi2 network
* ------------------------------------------------------------------------------
* The OTA is closed by the converter's own blocks, wired as in dac_core: the
* clock generator held in phi2, the bias, the CMFB, Cf and its reset, and
* spice/dac_array.spice (TH buffers, the four sub-arrays with their switches,
* Cs, bridge, reference lines and wire loads; the drawn LSB sub-array's
* extracted netlist without --schematic). Tian probes sit between each OTA
* output and everything that it drives; the OTA's own Miller network stays
* on its side of the probe. Code 2048 (MSB units 0 to 31 on, no LSB unit),
* RAZ low, 5 pF on each output as in benches/fixture.spice.
*
* Figures at each corner: gain_db (differential loop gain at 1 Hz), ugf_mhz
* and pm_deg (last unity crossing), cm_gain_db (largest common-mode loop gain:
* in a held phi2 the CMFB senses through capacitors, so its loop gain falls
* below the corner of CMC's DC tie and the switched refresh carries it over
* cycles instead), cm_ugf_mhz, cm_pm_deg, and sat_margin_mv, the smallest
* Vds - Vdsat (magnitudes for PMOS) of the OTA's signal-path devices.

.include benches/phi2_network.spice

* ==============================================================================
* DC paths for the nodes that charge sets in phi2
* ==============================================================================
* The summing nodes (with the MSB top nodes through the phi2 switches) rest at
* VCMI after the top-plate reset, and CMC where the output common mode is VCM.
* Each gets a 1e12 H inductor to that value: a short at DC, so the operating
* point lands on it exactly, and above 6 Tohm from 1 Hz up, with its
* resonance near 0.06 Hz. A resistor cannot do both here: ngspice's gmin of
* 1e-12 S across the junctions beat a 1 Tohm path (the summing nodes sat at
* 0.08 V), and 1 Gohm puts a pole at 23 Hz that reads in the 1 Hz gain. The
* value for CMC is searched before the sweeps; the CMFB's own tie of about
* 5 Mohm to VCMC stays in the loop. The LSB sub-arrays' bridge nodes, which
* float in phi2 too, get the same tie to VCMI; left alone they rest on
* leakage near 0 V, which moves only the junction capacitance of their
* reset switches.

ldcp SUMP VCMI 1e12
ldcn SUMN VCMI 1e12
ldbp xlsbp.br VCMI 1e12
ldbn xlsbn.br VCMI 1e12
vcmcset cmcset 0 0.7
lcmc cmcset CMC 1e12

.control
set num_threads=1
save all

* ------------------------------------------------------------------------------
* Operating point: CMC searched so that the output common mode is VCM
* ------------------------------------------------------------------------------
* The first point gives VCMC, the replica's value, as the first guess; a
* 2 mV step gives the slope, then Newton steps until the common mode is
* within 20 uV of VCM. Each operating point is a new plot, so the search
* keeps its state in variables.
op
let x = v(VCMC)
set vset = "$&x"
set vprev = 0
set eprev = 0
set it = 1
set done = 0
while $done = 0
  alter vcmcset dc = $vset
  op
  let err = (v(OUTP) + v(OUTN))/2 - v(VCM)
  let n = $it + 1
  set it = "$&n"
  if abs(err) < 20u
    set done = 1
  else
    if $it = 2
      let x = $vset + 2m
    else
      let x = $vset - err*($vset - $vprev)/(err - $eprev)
    end
    set vprev = $vset
    set eprev = "$&err"
    set vset = "$&x"
  end
  if $it > 10
    set done = 1
  end
end
let vout_cm = (v(OUTP) + v(OUTN))/2
let cm_err_mv = (vout_cm - v(VCM))*1000
let cmc_above_vcmc_mv = (v(CMC) - v(VCMC))*1000
let supply_ma = -i(vdd)*1e3
echo "CMC search: $it operating points, output common mode $&cm_err_mv mV from VCM"
print vout_cm v(VCMI) v(VCMC) v(CMC) cmc_above_vcmc_mv v(SUMP) v(SUMN) v(xota.xa) v(xota.xb) v(xota.cm1) v(xota.fa) v(xota.la) v(xota.tail) v(VBP) v(VBN) v(VCASP) v(VCASN)
print supply_ma
print v(PH1) v(PH1D) v(PH2) v(PH2D) v(RZB)
set op_ok = 1
if abs(cm_err_mv) > 1
  echo "CMC search did not bring the output common mode to VCM"
  set op_ok = 0
end
if v(PH2) < 0.9*v(VDD) | v(PH2D) < 0.9*v(VDD) | v(PH1) > 0.1*v(VDD) | v(PH1D) > 0.1*v(VDD)
  echo "clock generator is not in phi2"
  set op_ok = 0
end

* ------------------------------------------------------------------------------
* Saturation margins of the OTA's signal-path devices
* ------------------------------------------------------------------------------
* tail, input pair, folding sinks, NMOS and PMOS cascodes, loads, output
* drivers, output current sources and common-mode trim sinks
let sat_margin_mv = 1e6
set worst = none
let mg = (abs(@m.xota.xmp0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp0.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "margin xmp0 $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmp0
end
let mg = (abs(@m.xota.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp1a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "margin xmp1a $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmp1a
end
let mg = (abs(@m.xota.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp1b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "margin xmp1b $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmp1b
end
let mg = (abs(@m.xota.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp2a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "margin xmp2a $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmp2a
end
let mg = (abs(@m.xota.xmp2b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp2b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "margin xmp2b $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmp2b
end
let mg = (abs(@m.xota.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp3a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "margin xmp3a $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmp3a
end
let mg = (abs(@m.xota.xmp3b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp3b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "margin xmp3b $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmp3b
end
let mg = (abs(@m.xota.xmp5a.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp5a.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "margin xmp5a $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmp5a
end
let mg = (abs(@m.xota.xmp5b.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xota.xmp5b.msky130_fd_pr__pfet_01v8_lvt[vdsat]))*1000
echo "margin xmp5b $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmp5b
end
let mg = (abs(@m.xota.xmn1a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn1a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin xmn1a $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmn1a
end
let mg = (abs(@m.xota.xmn1b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn1b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin xmn1b $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmn1b
end
let mg = (abs(@m.xota.xmn2a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn2a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin xmn2a $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmn2a
end
let mg = (abs(@m.xota.xmn2b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn2b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin xmn2b $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmn2b
end
let mg = (abs(@m.xota.xmn5a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn5a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin xmn5a $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmn5a
end
let mg = (abs(@m.xota.xmn5b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn5b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin xmn5b $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmn5b
end
let mg = (abs(@m.xota.xmn6a.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn6a.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin xmn6a $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmn6a
end
let mg = (abs(@m.xota.xmn6b.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xota.xmn6b.msky130_fd_pr__nfet_01v8[vdsat]))*1000
echo "margin xmn6b $&mg mV"
if mg < sat_margin_mv
  let sat_margin_mv = mg
  set worst = xmn6b
end
set sat_margin = "$&sat_margin_mv"
echo "smallest saturation margin: $worst"

* ------------------------------------------------------------------------------
* Four injections: differential voltage and current, common-mode voltage and current
* ------------------------------------------------------------------------------
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 180
ac dec 20 1 2g
set pdv = $curplot
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 180
ac dec 20 1 2g
set pdi = $curplot
alter @iprp[acmag] = 0
alter @iprn[acmag] = 0
alter @vprp[acmag] = 1
alter @vprn[acmag] = 1
alter @vprn[acphase] = 0
ac dec 20 1 2g
set pcv = $curplot
alter @vprp[acmag] = 0
alter @vprn[acmag] = 0
alter @iprp[acmag] = 1
alter @iprn[acmag] = 1
alter @iprn[acphase] = 0
ac dec 20 1 2g
set pci = $curplot

* Tian's formula on the P half of each injection pair
let tdm = -1/(1 - 1/(2*({$pdv}.i(vprp)*{$pdi}.v(drvp) - {$pdv}.v(drvp)*{$pdi}.i(vprp)) + {$pdv}.v(drvp) + {$pdi}.i(vprp)))
let tcm = -1/(1 - 1/(2*({$pcv}.i(vprp)*{$pci}.v(drvp) - {$pcv}.v(drvp)*{$pci}.i(vprp)) + {$pcv}.v(drvp) + {$pci}.i(vprp)))
let freq = real({$pdv}.frequency)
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
* The phase is unwrapped from 1 Hz, where the common-mode loop's phase is
* that of CMC's high-pass and may start a turn away; the phase at each
* crossing is taken into (-360, 0] degrees before the margin is read.
if ugf_mhz > 0
  let pm_deg = pm_deg - 360*floor(pm_deg/360)
  if pm_deg > 180
    let pm_deg = pm_deg - 360
  end
end
if cm_ugf_mhz > 0
  let cm_pm_deg = cm_pm_deg - 360*floor(cm_pm_deg/360)
  if cm_pm_deg > 180
    let cm_pm_deg = cm_pm_deg - 360
  end
end
let cm_peak = vecmax(mcm)
if mdm[0] < 1
  echo "differential loop gain below unity at 1 Hz"
  let pm_deg = -180
end
if cm_peak < 1
  echo "common-mode loop gain never above unity"
  let cm_pm_deg = -180
end
if ugf_mhz = 0
  echo "differential loop gain never crosses unity"
end
if cm_ugf_mhz = 0
  echo "common-mode loop gain never crosses unity"
end
if $op_ok = 0
  let pm_deg = -180
  let cm_pm_deg = -180
end

let gain_db = db(mdm[0])
let cm_gain_db = db(cm_peak)
let pdm_low = pdm[0]
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "gain_db = $&gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "cm_gain_db = $&cm_gain_db"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
echo "sat_margin_mv = $sat_margin"
print pdm_low
.endc
.end
