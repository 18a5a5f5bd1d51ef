* ------------------------------------------------------------------------------
* fixture.spice  -  supply, references, clock and load around dac_core
* ------------------------------------------------------------------------------
* Included by the whole-DAC benches, which add their own clock source on
* node clk_src. References through 200 ohm, CLK through 50 ohm, 5 pF on each
* output.

.include spice/msb_array.spice
.include spice/dac_core.spice

* supply and references
vdd   vdd       0 {vdd}
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vcm   vcm_src   0 {vcm}
rrefp vrefp_src vrefp 200
rrefn vrefn_src vrefn 200
rcm   vcm_src   vcm   200

* clock input
rclk clk_src clk 50

* device under test
xdut vdd 0 vrefp vrefn vcm clk stby thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 sel_p sel_n raz clkl outp outn dac_core

* loads
cload_p outp 0 5p
cload_n outn 0 5p

* settled start
* The summing nodes float outside phi2 and the LSB sub-arrays' bridge nodes
* inside it, so no operating point sets them; the bridges would rest on
* junction leakage near 0 V, take about 2 pC from VCMI in the first phi1 and
* leave it recovering for microseconds. Forcing the outputs instead (.ic)
* held the summing nodes against the OTA's offset, which ran the released
* outputs away by tens of mV with mismatch on. settled_start closes the loop
* through bench servos: the summing nodes sit about VCMI at the output
* difference less TARGETV, CMC where the CMFB's capacitors hold it in steady
* state (CMC - VCMC equal to the output common mode less VCM), and the
* bridges at VCMI. The operating point is taken with TARGETV at 0, because
* with the output already apart ngspice's gmin and source stepping failed
* and the pseudo-transient fallback took 30 s. TARGETV then ramps to target
* in 20 ns, and everything is let go at 150 ns, inside the first phi1, with
* the output at target, the OTA at its own offset and Cf charged to match.
.subckt settled_start SUMP SUMN BRP BRN OUTP OUTN CMC VCMI VCMC target=0
.model start sw vt=0.5 vh=0 ron=100 roff=1e15
vtarget TARGETV 0 pwl(0 0 20n {target})
bcopy   COPY   0 v = v(VCMI)
bservop SERVOP 0 v = v(VCMI) + (v(OUTP) - v(OUTN) - v(TARGETV)) / 2
bservon SERVON 0 v = v(VCMI) - (v(OUTP) - v(OUTN) - v(TARGETV)) / 2
bservoc SERVOC 0 v = v(VCMC) + (v(OUTP) + v(OUTN)) / 2 - vcm
vstart  START  0 pwl(0 1 149n 1 150n 0)
sstart_p  SUMP SERVOP START 0 start
sstart_n  SUMN SERVON START 0 start
sstart_bp BRP  COPY   START 0 start
sstart_bn BRN  COPY   START 0 start
sstart_c  CMC  SERVOC START 0 start
.ends settled_start

* operating-point VCMI
* VCMI moves within each phase as the top plates and bridges reset to it, so
* a bench that needs it steady takes HELD, its operating-point value.
.subckt vcmi_held VCMI HELD
.model sample sw vt=0.5 vh=0 ron=100 roff=1e15
bcopy COPY 0 v = v(VCMI)
vsample SAMPLE 0 pwl(0 1 1n 1 2n 0)
ssample COPY STORED SAMPLE 0 sample
cstored STORED 0 1p
bheld HELD 0 v = v(STORED)
.ends vcmi_held
