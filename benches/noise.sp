* noise: output noise of the OTA in its phi2 network
* ------------------------------------------------------------------------------
* noise.sp  -  differential output noise density in a held phi2
* ------------------------------------------------------------------------------
* The OTA closed by the converter's own phi2 network (the arrays at code 2048,
* Cf, CMFB, bias and clock generator held in phi2), as the loop bench has it.
* The summing nodes and bridges rest at VCMI through 1e12 H ties, which are
* open from 1 Hz up and make no noise. A behavioural servo holds the output
* common mode at VCM by CMC; it is noiseless and acts on the common mode only.
* The spectrum of V(OUTP) - V(OUTN) is written to noise.txt.

.include benches/phi2_network.spice

ldcp SUMP VCMI 1e12
ldcn SUMN VCMI 1e12
ldbp xlsbp.br VCMI 1e12
ldbn xlsbn.br VCMI 1e12
bcmc CMC 0 v = v(VCMC) + 100 * ((v(OUTP) + v(OUTN)) / 2 - v(VCM))

.control
set num_threads=1
op
let out_cm_mv = ((v(OUTP) + v(OUTN)) / 2 - v(VCM)) * 1000
let phi2_held = v(PH2) gt 0.9 * v(VDD) and v(PH1) lt 0.1 * v(VDD)
print out_cm_mv
print phi2_held

* 1 Hz to 10 GHz, far past the loop's unity gain. The input source only
* names a gain for input-referred noise, which is not used.
alter @vclk[acmag] = 1
noise v(OUTP, OUTN) vclk dec 20 1 10g
setplot noise1
let density = onoise_spectrum
wrdata noise.txt density
setplot noise2
let total_uv = onoise_total * 1e6
print total_uv
.endc
.end
