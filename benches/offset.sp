* offset: untrimmed output offset at mid-code
* ------------------------------------------------------------------------------
* offset.sp  -  differential output offset at code 2048
* ------------------------------------------------------------------------------
* The run starts settled (settled_start in benches/fixture.spice): the
* output at code 2048's charge-sharing value, 0.3 V, with the OTA at its own
* offset, Cf charged to match and VCMI undisturbed. Code 2048 is sampled from
* cycle 0, and dct_post.py extrapolates the settled output from the phi2 ends
* of cycles 0 to 2, whose residue, tens of microvolts, decays geometrically.
* One mismatch sample a run.

.include benches/fixture.spice

* clock, 2 MS/s with 2 ns edges: phi1 in the first half of each cycle, phi2
* ending just after k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
.include benches/th_drive.spice

* code 2048, 10 mV a unit; CODEV is 1 mV a code
vmcode mcode 0 0.32
vlcode lcode 0 0
bcodev codev 0 v = 6.4 * v(mcode) + 0.1 * v(lcode)
xth mcode lcode thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 th_drive
vstby stby  0 0
vselp sel_p 0 {vdd}
vseln sel_n 0 {vdd}
vraz  raz   0 0

xstart xdut.sump xdut.sumn xdut.xlsbp.br xdut.xlsbn.br outp outn xdut.cmc xdut.vcmi xdut.vcmc settled_start target=0.3

* KLU runs a sample in two thirds of the default solver's time. chgtol:
* a charge floor of 1e-12 C takes a third of the time of the default 1e-14 C
* and moved the first 12 samples at ss_cold by 0.02 mV at most (design
* notes 1.13).
.options klu chgtol=1e-12

.control
set num_threads=1
save v(outp) v(outn) v(codev)
tran 20n 1520n
wrdata dct.txt v(outp) v(outn) v(codev)
.endc
.end
