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

* The listed cells come from signoff; the MSB sub-array is not one of them.
.include spice/msb_array.spice

* ==============================================================================
* Supply, references and static phi2
* ==============================================================================
* References through 200 ohm as in the fixture. CLK low holds the generator in
* phi2 (PH2, PH2D high; PH1, PH1D low), which the operating point checks.

vdd   VDD 0 {vdd}
vvss  VSS 0 0
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vvcm  vcm_src   0 {vcm}
rrefp vrefp_src VREFP 200
rrefn vrefn_src VREFN 200
rvcm  vcm_src   VCM   200
vclk  CLK  0 0
vstby STBY 0 0
vraz  RAZ  0 0
vselp SEL_P 0 {vdd}
vseln SEL_N 0 {vdd}

* code 2048: MSB units 0 to 31 on, the other MSB units and every LSB unit off
vthhi thhi 0 {vdd}
vthlo thlo 0 0
rththm0 THM0 thhi 1
rththm1 THM1 thhi 1
rththm2 THM2 thhi 1
rththm3 THM3 thhi 1
rththm4 THM4 thhi 1
rththm5 THM5 thhi 1
rththm6 THM6 thhi 1
rththm7 THM7 thhi 1
rththm8 THM8 thhi 1
rththm9 THM9 thhi 1
rththm10 THM10 thhi 1
rththm11 THM11 thhi 1
rththm12 THM12 thhi 1
rththm13 THM13 thhi 1
rththm14 THM14 thhi 1
rththm15 THM15 thhi 1
rththm16 THM16 thhi 1
rththm17 THM17 thhi 1
rththm18 THM18 thhi 1
rththm19 THM19 thhi 1
rththm20 THM20 thhi 1
rththm21 THM21 thhi 1
rththm22 THM22 thhi 1
rththm23 THM23 thhi 1
rththm24 THM24 thhi 1
rththm25 THM25 thhi 1
rththm26 THM26 thhi 1
rththm27 THM27 thhi 1
rththm28 THM28 thhi 1
rththm29 THM29 thhi 1
rththm30 THM30 thhi 1
rththm31 THM31 thhi 1
rththm32 THM32 thlo 1
rththm33 THM33 thlo 1
rththm34 THM34 thlo 1
rththm35 THM35 thlo 1
rththm36 THM36 thlo 1
rththm37 THM37 thlo 1
rththm38 THM38 thlo 1
rththm39 THM39 thlo 1
rththm40 THM40 thlo 1
rththm41 THM41 thlo 1
rththm42 THM42 thlo 1
rththm43 THM43 thlo 1
rththm44 THM44 thlo 1
rththm45 THM45 thlo 1
rththm46 THM46 thlo 1
rththm47 THM47 thlo 1
rththm48 THM48 thlo 1
rththm49 THM49 thlo 1
rththm50 THM50 thlo 1
rththm51 THM51 thlo 1
rththm52 THM52 thlo 1
rththm53 THM53 thlo 1
rththm54 THM54 thlo 1
rththm55 THM55 thlo 1
rththm56 THM56 thlo 1
rththm57 THM57 thlo 1
rththm58 THM58 thlo 1
rththm59 THM59 thlo 1
rththm60 THM60 thlo 1
rththm61 THM61 thlo 1
rththm62 THM62 thlo 1
rththl0 THL0 thlo 1
rththl1 THL1 thlo 1
rththl2 THL2 thlo 1
rththl3 THL3 thlo 1
rththl4 THL4 thlo 1
rththl5 THL5 thlo 1
rththl6 THL6 thlo 1
rththl7 THL7 thlo 1
rththl8 THL8 thlo 1
rththl9 THL9 thlo 1
rththl10 THL10 thlo 1
rththl11 THL11 thlo 1
rththl12 THL12 thlo 1
rththl13 THL13 thlo 1
rththl14 THL14 thlo 1
rththl15 THL15 thlo 1
rththl16 THL16 thlo 1
rththl17 THL17 thlo 1
rththl18 THL18 thlo 1
rththl19 THL19 thlo 1
rththl20 THL20 thlo 1
rththl21 THL21 thlo 1
rththl22 THL22 thlo 1
rththl23 THL23 thlo 1
rththl24 THL24 thlo 1
rththl25 THL25 thlo 1
rththl26 THL26 thlo 1
rththl27 THL27 thlo 1
rththl28 THL28 thlo 1
rththl29 THL29 thlo 1
rththl30 THL30 thlo 1
rththl31 THL31 thlo 1
rththl32 THL32 thlo 1
rththl33 THL33 thlo 1
rththl34 THL34 thlo 1
rththl35 THL35 thlo 1
rththl36 THL36 thlo 1
rththl37 THL37 thlo 1
rththl38 THL38 thlo 1
rththl39 THL39 thlo 1
rththl40 THL40 thlo 1
rththl41 THL41 thlo 1
rththl42 THL42 thlo 1
rththl43 THL43 thlo 1
rththl44 THL44 thlo 1
rththl45 THL45 thlo 1
rththl46 THL46 thlo 1
rththl47 THL47 thlo 1
rththl48 THL48 thlo 1
rththl49 THL49 thlo 1
rththl50 THL50 thlo 1
rththl51 THL51 thlo 1
rththl52 THL52 thlo 1
rththl53 THL53 thlo 1
rththl54 THL54 thlo 1
rththl55 THL55 thlo 1
rththl56 THL56 thlo 1
rththl57 THL57 thlo 1
rththl58 THL58 thlo 1
rththl59 THL59 thlo 1
rththl60 THL60 thlo 1
rththl61 THL61 thlo 1
rththl62 THL62 thlo 1

* ==============================================================================
* Converter blocks, as in spice/dac_core.spice
* ==============================================================================

xclk  CLK STBY PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CLKL VDD VSS clkgen
xbias STBY VBP VBN VCASP VCASN VCMI VCMC VDD VSS bias
xota  SUMP SUMN DRVP DRVN CMC VBP VBN VCASP VCASN STBY RZB VDD VSS ota
xcmfb OUTP OUTN VCM VCMC CMC PH1 PH1B PH2 PH2B VDD VSS cmfb
xcf   SUMP SUMN OUTP OUTN RAZ PH1 RZB VDD VSS cf_array
.include spice/dac_array.spice

* Tian probes between the OTA outputs and everything they drive
vprp DRVP OUTP dc 0 ac 0
iprp 0 DRVP dc 0 ac 0
vprn DRVN OUTN dc 0 ac 0
iprn 0 DRVN dc 0 ac 0

* fixture loads
cload_p OUTP 0 5p
cload_n OUTN 0 5p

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
* 5 Mohm to VCMC stays in the loop. The LSB sub-arrays' bridge nodes are
* inside the block, out of the deck's reach, and rest on leakage (about
* 0.04 V instead of VCMI); they reach the loop only through Cs, so their
* level changes nothing but the junction capacitance of their reset switch.

ldcp SUMP VCMI 1e12
ldcn SUMN VCMI 1e12
vcmcset cmcset 0 0.7
lcmc cmcset CMC 1e12

* Starting values: the clock generator's phi2 state and the analog nodes near
* their values; without them each operating point took some 1,800 Newton
* iterations (about 30 s) through gmin and source stepping.
.nodeset v(CLKL)={vdd} v(PH1)=0 v(PH1B)={vdd} v(PH1D)=0 v(PH1DB)={vdd} v(PH2)={vdd} v(PH2B)=0 v(PH2D)={vdd} v(PH2DB)=0 v(RZB)={vdd} v(xcf.rz)=0
.nodeset v(xclk.ck0)={vdd} v(xclk.ck1)=0 v(xclk.ckb)={vdd} v(xclk.l1)=0 v(xclk.a1)=0 v(xclk.a2)={vdd} v(xclk.a4)={vdd} v(xclk.a5)=0 v(xclk.a6)={vdd}
.nodeset v(xclk.b1)={vdd} v(xclk.b2)=0 v(xclk.b4)=0 v(xclk.b5)={vdd} v(xclk.b6)=0 v(xclk.p1l)=0 v(xclk.p2l)={vdd}
.nodeset v(VBP)={vdd-0.7} v(VBN)=0.84 v(xbias.su)=0 v(VCASP)={vdd-1.08} v(VCASN)=1.08 v(VCMI)=0.4 v(VCMC)=0.71
.nodeset v(xota.xa)=0.72 v(xota.xb)=0.72 v(xota.cm1)=0.72 v(xota.fa)=0.3 v(xota.fb)=0.3 v(xota.la)={vdd-0.39} v(xota.lb)={vdd-0.39} v(xota.tail)={vdd-0.9}
.nodeset v(OUTP)=0.8 v(OUTN)=0.8 v(CMC)=0.71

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
