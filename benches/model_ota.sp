* model_ota: DC gain and offset of the OTA in its phi2 network
* ------------------------------------------------------------------------------
* model_ota.sp  -  OTA gain, input offset and VCMI for the model
* ------------------------------------------------------------------------------
* The OTA in the converter's held phi2 network (benches/phi2_network.spice).
* A bench servo drives the summing nodes about VCMI so that the operating
* point lands with the output difference at a target, and a second servo on
* CMC holds the output common mode at VCM, as the switched CMFB does in a
* converting DAC (at DC its sense capacitors carry nothing). The differential
* servo reaches the summing nodes through a 1e12 H, 1 F low-pass, so at 1 Hz
* the loop is open and an AC drive of the summing nodes gives the OTA's own
* gain. The gain is read by AC because the operating point resolves the
* input difference, some 10 uV, no better than ngspice's voltage tolerance.
* Targets of 0, 0.3 and 0.6 V cover the output range; the offset is the
* input difference at the first.

.include benches/phi2_network.spice

* summing-node servo and AC drive
vtarget target 0 0
bservo servo 0 v = (v(OUTP) - v(OUTN) - v(target)) / 2
lservo servo slow 1e12
cservo slow 0 1
vacp acp 0 dc 0 ac 0.5
vacn acn 0 dc 0 ac -0.5
bsump SUMP 0 v = v(VCMI) + v(slow) + v(acp)
bsumn SUMN 0 v = v(VCMI) - v(slow) + v(acn)

* bridges at VCMI, common-mode servo: CMC rises when the output common mode is high
rbrp xlsbp.br VCMI 1meg
rbrn xlsbn.br VCMI 1meg
bcmc CMC 0 v = v(VCMC) + 100 * ((v(OUTP) + v(OUTN)) / 2 - v(VCM))

* The arrays' coupling capacitors made the default solver five times slower.
.options klu

.control
set num_threads=1
op
let vcmi = v(VCMI)
let out_cm_mv = ((v(OUTP) + v(OUTN)) / 2 - v(VCM)) * 1000
let c_input = @m.xota.xmp1a.msky130_fd_pr__pfet_01v8_lvt[cgg]
let v_os = v(SUMP) - v(SUMN)
let phi2_held = v(PH2) gt 0.9 * v(VDD) and v(PH1) lt 0.1 * v(VDD)
print vcmi
print out_cm_mv
print c_input
print v_os
print phi2_held

ac lin 1 1 1
let a_0 = -real(v(OUTP) - v(OUTN))
print a_0

alter vtarget dc = 0.3
op
let out_0p3 = v(OUTP) - v(OUTN)
print out_0p3
ac lin 1 1 1
let a_0p3 = -real(v(OUTP) - v(OUTN))
print a_0p3

alter vtarget dc = 0.6
op
let out_0p6 = v(OUTP) - v(OUTN)
print out_0p6
ac lin 1 1 1
let a_0p6 = -real(v(OUTP) - v(OUTN))
print a_0p6
.endc
.end
