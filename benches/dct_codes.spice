* ------------------------------------------------------------------------------
* dct_codes.spice  -  deck-driven codes through dac_core, DWA off
* ------------------------------------------------------------------------------
* Included by the inl and agree decks, which add their own code sources on
* MCODE and LCODE (10 mV a unit, changed in the phi1 before each hold) and
* their own analysis. Cycle 0 clears Cf with RAZ; the codes are latched on
* CLKL, as the logic does, and CODEV is 1 mV a code.

.include benches/fixture.spice

* clock, 2 MS/s with 2 ns edges: phi1 in the first half of each cycle, phi2
* ending just after k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
.include benches/th_drive.spice

* code marker, latch and TH lines
bcodev codev 0 v = 6.4 * v(mcode) + 0.1 * v(lcode)
xlatch clkl mcode lcode mheld lheld code_latch
xth mheld lheld thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 th_drive

* controls, RAZ in cycle 0
vstby stby  0 0
vselp sel_p 0 {vdd}
vseln sel_n 0 {vdd}
vraz  raz   0 pwl(0 {vdd} 300n {vdd} 301n 0)

* settled start
xstart xdut.sump xdut.sumn xdut.xlsbp.br xdut.xlsbn.br outp outn xdut.cmc xdut.vcmi xdut.vcmc settled_start

* KLU: the extracted LSB sub-array's coupling capacitors made the default
* solver twice as slow. chgtol: ngspice's charge floor of 1e-14 C held the
* step near 40 ps for 6 ns after every clock edge; at 1e-12 C a cycle takes a
* third of the time points, and the figure stays within its scatter over
* chgtol (design notes 1.11).
.options klu chgtol=1e-12
