* segment: weight of the full LSB sub-array against one MSB unit
* ------------------------------------------------------------------------------
* segment.sp  -  segment error of the LSB sub-array
* ------------------------------------------------------------------------------
* The sub-array and one drawn MSB unit, each with its own switches and
* reference lines, are clocked as in the DAC: bottom plates to VREF (SEL
* high) or VCM (SEL low) in phi1 and to OUT in phi2, with the bridge reset to
* VCMI in phi1. Both top nodes sit on virtual grounds at the corner's VCMI
* (corner parameter vcmi), and the charge into each is counted from late phi1
* to the end of phi2. Cycle 1 has every unit at VREF and cycle 2 at VCM, so
* the difference of the two cycles is each side's full-scale charge, and
*
*     signed_error_lsb = 64 x Q(LSB sub-array) / Q(MSB unit) - 63
*
* is the DAC's error at the segment boundary, error_lsb its magnitude. Both
* blocks are the extracted layouts when signoff runs the bench.

* supply, references and the summing-node level of the corner
vdd   vdd      0 {vdd}
vref  vref_src 0 {vrefp}
vcm   vcm_src  0 {vcm}
vcmi  vcmi_src 0 {vcmi}
vout  out_src  0 {vcm}
rref  vref_src vref 200
rcm   vcm_src  vcm  200
rcmi  vcmi_src vcmi 1k
rout  out_src  out  200

* virtual grounds at TOP and at the MSB unit's top plate
vtop  top_src  0 {vcmi}
rtop  top_src  top 100
vmsb  msb_src  0 {vcmi}
rmsb  msb_src  msb_top 100

* phases of a 500 ns cycle with 1 ns edges: phi1 then phi2, the delayed
* copies inside, as the clock generator gives them
vph1   ph1_src   0 pulse(0 {vdd} 2n   1n 1n 237n 500n)
vph1d  ph1d_src  0 pulse(0 {vdd} 5n   1n 1n 238n 500n)
vph1db ph1db_src 0 pulse({vdd} 0 5n   1n 1n 238n 500n)
vph2d  ph2d_src  0 pulse(0 {vdd} 255n 1n 1n 238n 500n)
vph2db ph2db_src 0 pulse({vdd} 0 255n 1n 1n 238n 500n)
rph1   ph1_src   ph1   100
rph1d  ph1d_src  ph1d  100
rph1db ph1db_src ph1db 100
rph2d  ph2d_src  ph2d  100
rph2db ph2db_src ph2db 100

* every unit selected; SEL low for cycle 2 only, switched inside phi2
vth   th_src  0 {vdd}
vthb  thb_src 0 0
rth   th_src  th  100
rthb  thb_src thb 100
vsel  sel_src 0 pwl(0 {vdd} 850n {vdd} 851n 0 1350n 0 1351n {vdd})
rsel  sel_src sel 100

* LSB sub-array
xdut vdd 0 top out vref vcm vcmi
+ th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th
+ th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th
+ thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb
+ thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb
+ sel ph1 ph1d ph1db ph2d ph2db lsb_array

* MSB unit and its reference lines
* In phi1d RL takes VREF (SEL high) or VCM (SEL low) and CL takes VCM, each
* through 200 ohm; outside phi1d both float, as behind a line gate. The
* switches turn on smoothly, because ideal switches stalled the time step.
.func on(x) = 0.5 * (1 + tanh((x - vdd / 2) / 0.05))
bref rlm vref i = v(rlm, vref) * (1e-12 + on(v(ph1d)) * on(v(sel)) / 200)
bcmr rlm vcm  i = v(rlm, vcm) * (1e-12 + on(v(ph1d)) * (1 - on(v(sel))) / 200)
bcml clm vcm  i = v(clm, vcm) * (1e-12 + on(v(ph1d)) / 200)
xmsb msb_top rlm clm out th thb ph2d ph2db vdd 0 msb_unit

* charge meters: each virtual ground's current integrated on 1 pF, so the
* simulator's own charge-conserving integration counts it (1 mV a fC)
ftop 0 qtop vtop 1
ctop qtop 0 1p
rqt  qtop 0 1e15
fmsb 0 qmsb vmsb 1
cmsb qmsb 0 1p
rqm  qmsb 0 1e15

.option reltol=1e-5 chgtol=1e-18 abstol=1e-14

.control
set num_threads=1
save v(qtop) v(qmsb) v(vref) v(vcm) v(vcmi)
tran 0.2n 1.5u

* charges over phi1 end and phi2 of cycles 1 and 2
meas tran q0 find v(qtop) at=700n
meas tran q1 find v(qtop) at=990n
meas tran q2 find v(qtop) at=1200n
meas tran q3 find v(qtop) at=1490n
meas tran m0 find v(qmsb) at=700n
meas tran m1 find v(qmsb) at=990n
meas tran m2 find v(qmsb) at=1200n
meas tran m3 find v(qmsb) at=1490n
meas tran vhigh find v(vref) at=700n
meas tran vlow  find v(vcm) at=1200n
meas tran vcmi_v find v(vcmi) at=700n

let qlsb = 1e-12 * ((q1 - q0) - (q3 - q2))
let qmsb = 1e-12 * ((m1 - m0) - (m3 - m2))
let weight = qlsb / qmsb
let signed = 64 * weight - 63
let error = abs(signed)
let cu_ff = 1e15 * abs(qmsb) / (vhigh - vlow)
echo "msb_unit_ff = $&cu_ff"
echo "weight_units = $&weight"
echo "signed_error_lsb = $&signed"
echo "error_lsb = $&error"
.endc
.end
