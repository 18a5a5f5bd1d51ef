* segment: weight of the full LSB sub-array against one MSB unit
* ------------------------------------------------------------------------------
* segment.sp  -  segment error of the LSB sub-array
* ------------------------------------------------------------------------------
* The sub-array is clocked as in the DAC: bottom plates to VREF (SEL high) or
* VCM (SEL low) in phi1, to OUT in phi2, with the bridge reset to VCMI in phi1.
* TOP is held at VCMI through 100 ohm, the summing node's level, and the
* charge that the array sends into it is counted from late phi1 to the end
* of phi2. Cycle 1 has all 63 units at VREF and cycle 2 at VCM, so their
* difference is the sub-array's full-scale charge. The MSB unit is the kit's
* 5 x 5 um MIM, whose bottom plate steps by the same VREF - VCM at 1.2 us.
* Its charge sets the unit, so
*
*     signed_error_lsb = 64 x (Q(cycle 1) - Q(cycle 2)) / Q(MSB unit) - 63
*
* is the DAC's error at the segment boundary, and error_lsb its magnitude.
* The block is the extracted layout when signoff runs it.

* supply, references and the summing-node level
vdd   vdd      0 {vdd}
vref  vref_src 0 {vrefp}
vcm   vcm_src  0 {vcm}
vcmi  vcmi_src 0 0.4
vout  out_src  0 {vcm}
rref  vref_src vref 200
rcm   vcm_src  vcm  200
rcmi  vcmi_src vcmi 1k
rout  out_src  out  200

* virtual ground at TOP, and one for the MSB unit
vtop  top_src  0 0.4
rtop  top_src  top 100
vmsb  msb_src  0 0.4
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

* device under test
xdut vdd 0 top out vref vcm vcmi
+ th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th
+ th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th th
+ thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb
+ thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb thb
+ sel ph1 ph1d ph1db ph2d ph2db lsb_array

* MSB unit: bottom plate from VREF to VCM through 200 ohm
xcu   msb_top msb_bot sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vstep step_src 0 pwl(0 {vrefp} 1200n {vrefp} 1201n {vcm})
rstep step_src msb_bot 200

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
save v(qtop) v(qmsb) v(msb_bot)
tran 0.2n 1.7u

* charges over phi1 end and phi2 of cycles 1 and 2, and over the MSB step
meas tran q0 find v(qtop) at=700n
meas tran q1 find v(qtop) at=990n
meas tran q2 find v(qtop) at=1200n
meas tran q3 find v(qtop) at=1490n
meas tran m0 find v(qmsb) at=1150n
meas tran m1 find v(qmsb) at=1650n
meas tran vhigh find v(msb_bot) at=1150n
meas tran vlow  find v(msb_bot) at=1650n

let qsel = 1e-12 * (q1 - q0)
let qcm = 1e-12 * (q3 - q2)
let qmsb = 1e-12 * (m1 - m0)
let weight = (qsel - qcm) / qmsb
let signed = 64 * weight - 63
let error = abs(signed)
let cu_ff = 1e15 * abs(qmsb) / (vhigh - vlow)
echo "msb_unit_ff = $&cu_ff"
echo "weight_units = $&weight"
echo "signed_error_lsb = $&signed"
echo "error_lsb = $&error"
.endc
.end
