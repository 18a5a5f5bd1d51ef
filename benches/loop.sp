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
* on its side of the probe. RAZ low, 5 pF on each output as in
* benches/fixture.spice.
*
* The loop is read at two operating points: code 0 (every TH line low, the
* outputs together at VCM) and code 4095 (every TH line high, the outputs
* apart by 4095 LSB, OUTP near 1.1 V and OUTN near 0.5 V), where the output
* sources and drivers have the least headroom. Each point prints gain_db
* (differential loop gain at 1 Hz), ugf_mhz and pm_deg (last unity
* crossing), cm_gain_db (largest common-mode loop gain: in a held phi2 the
* CMFB senses through capacitors, so its loop gain falls below the corner of
* CMC's DC tie and the switched refresh carries it over cycles instead),
* cm_ugf_mhz, cm_pm_deg, and sat_margin_mv, the smallest Vds - Vdsat
* (magnitudes for PMOS) of the OTA's signal-path devices, with the prefix
* zero_ or full_. The unprefixed figures are the worse of the two points.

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
*
* The summing-node ties stand on VCMI plus and minus half of a differential
* voltage, searched with CMC until the output difference is the code's
* value. It is the OTA's own input at that output, some tens of uV.

vdifp sumpset VCMI 0
vdifn sumnset VCMI 0
ldcp SUMP sumpset 1e12
ldcn SUMN sumnset 1e12
ldbp xlsbp.br VCMI 1e12
ldbn xlsbn.br VCMI 1e12
vcmcset cmcset 0 0.7
lcmc cmcset CMC 1e12

.control
set num_threads=1
save all

* ------------------------------------------------------------------------------
* First operating point: supply, code value and the first guess of CMC
* ------------------------------------------------------------------------------
op
let x = v(VDD)
set vdd_v = "$&x"
let x = v(VCMC)
set vset = "$&x"
let x = v(vrefp_src) - v(vrefn_src)
set vref_v = "$&x"
set op_all = 1

foreach code 0 4095
  if $code = 0
    alter vthhi dc = 0
    alter vthlo dc = 0
  else
    alter vthhi dc = $vdd_v
    alter vthlo dc = $vdd_v
  end
  let x = $vref_v * $code / 4096
  set target = "$&x"

* ------------------------------------------------------------------------------
* Operating point: CMC and the differential tie searched
* ------------------------------------------------------------------------------
* CMC brings the output common mode to VCM and the differential tie brings
* the output difference to the code's value. Each takes its own secant
* steps from a first probe of 2 mV and 10 uV; a variable already within its
* tolerance is left alone. The differential steps are held to 20 uV, since
* a step past the code's value can run the output into the rail, where the
* slope is small. Each operating point is a new plot, so the search keeps
* its state in variables.
  set dset = 0
  set cprev = 0
  set ceprev = 0
  set chave = 0
  set dprev = 0
  set deprev = 0
  set dhave = 0
  set it = 0
  set done = 0
  while $done = 0
    alter vcmcset dc = $vset
    let x = $dset / 2
    set dhalf = "$&x"
    let x = -$dset / 2
    set dhalfn = "$&x"
    alter vdifp dc = $dhalf
    alter vdifn dc = $dhalfn
    op
    let err = (v(OUTP) + v(OUTN))/2 - v(VCM)
    let derr = v(OUTP) - v(OUTN) - $target
    let n = $it + 1
    set it = "$&n"
    if abs(err) < 20u & abs(derr) < 50u
      set done = 1
    else
      if abs(err) >= 20u
        if $chave = 0
          let x = $vset + 2m
        else
          let x = $vset - err*($vset - $cprev)/(err - $ceprev)
        end
        set cprev = $vset
        set ceprev = "$&err"
        set chave = 1
        set vset = "$&x"
      end
      if abs(derr) >= 50u
        if $dhave = 0
          let x = $dset + 10u
          if derr > 0
            let x = $dset - 10u
          end
        else
          let step = -derr*($dset - $dprev)/(derr - $deprev)
          if step > 20u
            let step = 20u
          end
          if step < -20u
            let step = -20u
          end
          let x = $dset + step
        end
        set dprev = $dset
        set deprev = "$&derr"
        set dhave = 1
        set dset = "$&x"
      end
    end
    if $it > 20
      set done = 1
    end
  end
  let vout_cm = (v(OUTP) + v(OUTN))/2
  let cm_err_mv = (vout_cm - v(VCM))*1000
  let vout_diff = v(OUTP) - v(OUTN)
  let diff_err_mv = (vout_diff - $target)*1000
  let input_uv = (v(SUMP) - v(SUMN))*1e6
  let cmc_above_vcmc_mv = (v(CMC) - v(VCMC))*1000
  let supply_ma = -i(vdd)*1e3
  echo "code $code: $it operating points, output common mode $&cm_err_mv mV from VCM, output difference $&diff_err_mv mV from the code's value"
  print v(OUTP) v(OUTN) vout_cm vout_diff input_uv v(VCMI) v(VCMC) v(CMC) cmc_above_vcmc_mv v(SUMP) v(SUMN) v(xota.xa) v(xota.xb) v(xota.cm1) v(xota.fa) v(xota.la) v(xota.tail) v(VBP) v(VBN) v(VCASP) v(VCASN)
  print supply_ma
  print v(PH1) v(PH1D) v(PH2) v(PH2D) v(RZB)
  set op_ok = 1
  if abs(cm_err_mv) > 1
    echo "CMC search did not bring the output common mode to VCM"
    set op_ok = 0
  end
  if abs(diff_err_mv) > 0.5
    echo "the differential tie did not bring the output difference to the code's value"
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
  alter @iprp[acmag] = 0
  alter @iprn[acmag] = 0

  * Tian's formula on the half-differential and common-mode parts
  * Away from code 0 the OTA is unbalanced and a differential injection also
  * moves the output common mode, which the CMFB holds only above CMC's DC
  * tie corner. The P half alone then read that common-mode swing as loop
  * gain (20 dB at 1 Hz at code 4095, phase turned by 180 degrees), so each
  * mode is read from the difference or the mean of the two halves.
  let vdv = ({$pdv}.v(drvp) - {$pdv}.v(drvn))/2
  let idv = ({$pdv}.i(vprp) - {$pdv}.i(vprn))/2
  let vdi = ({$pdi}.v(drvp) - {$pdi}.v(drvn))/2
  let idi = ({$pdi}.i(vprp) - {$pdi}.i(vprn))/2
  let vcv = ({$pcv}.v(drvp) + {$pcv}.v(drvn))/2
  let icv = ({$pcv}.i(vprp) + {$pcv}.i(vprn))/2
  let vci = ({$pci}.v(drvp) + {$pci}.v(drvn))/2
  let ici = ({$pci}.i(vprp) + {$pci}.i(vprn))/2
  let tdm = -1/(1 - 1/(2*(idv*vdi - vdv*idi) + vdv + idi))
  let tcm = -1/(1 - 1/(2*(icv*vci - vcv*ici) + vcv + ici))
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
  print pdm_low
  if $code = 0
    let gain_db_curve = db(mdm)
    let phase_deg_curve = pdm
    wrdata loop.txt gain_db_curve phase_deg_curve
    echo "zero_pm_deg = $&pm_deg"
    echo "zero_cm_pm_deg = $&cm_pm_deg"
    echo "zero_gain_db = $&gain_db"
    echo "zero_ugf_mhz = $&ugf_mhz"
    echo "zero_cm_gain_db = $&cm_gain_db"
    echo "zero_cm_ugf_mhz = $&cm_ugf_mhz"
    echo "zero_sat_margin_mv = $sat_margin"
  else
    echo "full_pm_deg = $&pm_deg"
    echo "full_cm_pm_deg = $&cm_pm_deg"
    echo "full_gain_db = $&gain_db"
    echo "full_ugf_mhz = $&ugf_mhz"
    echo "full_cm_gain_db = $&cm_gain_db"
    echo "full_cm_ugf_mhz = $&cm_ugf_mhz"
    echo "full_sat_margin_mv = $sat_margin"
  end

* the worse of the two points
  if $code = 0
    set pm_all = "$&pm_deg"
    set cm_pm_all = "$&cm_pm_deg"
    set gain_all = "$&gain_db"
    set ugf_all = "$&ugf_mhz"
    set cm_gain_all = "$&cm_gain_db"
    set cm_ugf_all = "$&cm_ugf_mhz"
    set sat_all = "$sat_margin"
  else
    let x = min($pm_all, pm_deg)
    set pm_all = "$&x"
    let x = min($cm_pm_all, cm_pm_deg)
    set cm_pm_all = "$&x"
    let x = min($gain_all, gain_db)
    set gain_all = "$&x"
    let x = min($ugf_all, ugf_mhz)
    set ugf_all = "$&x"
    let x = min($cm_gain_all, cm_gain_db)
    set cm_gain_all = "$&x"
    let x = min($cm_ugf_all, cm_ugf_mhz)
    set cm_ugf_all = "$&x"
    let x = min($sat_all, $sat_margin)
    set sat_all = "$&x"
  end
end

echo "pm_deg = $pm_all"
echo "cm_pm_deg = $cm_pm_all"
echo "gain_db = $gain_all"
echo "ugf_mhz = $ugf_all"
echo "cm_gain_db = $cm_gain_all"
echo "cm_ugf_mhz = $cm_ugf_all"
echo "sat_margin_mv = $sat_all"
.endc
.end
