* testmode: element errors read through the test mode
* ------------------------------------------------------------------------------
* testmode.sp  -  test-mode readout of every MSB unit on both sides
* ------------------------------------------------------------------------------
* The logic runs in Icarus through d_cosim with test mode on, so the readout
* goes through its own unit decode, side select and RAZ. Eight named units
* carry +0.5 % or -0.5 % of their own value. One capture a cycle from cycle 6:
* the baseline, p0 to p62, the baseline, n0 to n62 and the baseline. UNITV marks
* the unit that the array samples in each cycle, 1 mV a step (side x 64 +
* unit + 1). testmode_post.py writes the capture file and extracts the errors.
* Schematic transistors, with the drawn LSB sub-array extracted. One capture
* for each of the 126 units sets its 135 cycles, which take about 8 minutes
* on one thread (design notes 1.11).

.include benches/fixture.spice

* clock, 2 MS/s with 2 ns edges: phi1 in the first half of each cycle, phi2
* ending just after k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
.include build/logic/dac_logic_cosim.spice

* reset, modes and unit select
vdl    vddl  0 {vdd}
vrst   rst_src 0 pwl(0 0 600n 0 602n {vdd})
rrst   rst_src rst_n 1k
vstby  stby  0 0
vtest  test_en 0 {vdd}
vdwa   dwa_en  0 0

* unit counter
* TU0 to TU5 and TEST_SIDE count the units from 2.6 us, one a cycle, before
* the array samples them: p0 to p62, the baseline (unit 63), n0 to n62 and
* the baseline again. Before the count the baseline is selected.
vtu0   tu0       0 pulse({vdd} 0 2600n 1n 1n 499n 1000n)
vtu1   tu1       0 pulse({vdd} 0 2600n 1n 1n 999n 2000n)
vtu2   tu2       0 pulse({vdd} 0 2600n 1n 1n 1999n 4000n)
vtu3   tu3       0 pulse({vdd} 0 2600n 1n 1n 3999n 8000n)
vtu4   tu4       0 pulse({vdd} 0 2600n 1n 1n 7999n 16000n)
vtu5   tu5       0 pulse({vdd} 0 2600n 1n 1n 15999n 32000n)
vside  test_side 0 pulse(0 {vdd} 34600n 1n 1n 31999n 64000n)
vcode0  code0 0 0
vcode1  code1 0 0
vcode2  code2 0 0
vcode3  code3 0 0
vcode4  code4 0 0
vcode5  code5 0 0
vcode6  code6 0 0
vcode7  code7 0 0
vcode8  code8 0 0
vcode9  code9 0 0
vcode10 code10 0 0
vcode11 code11 0 0

* unit marker
* UNITV is the counter 700 ns later, 200 ns before the cycle in which the
* array samples that unit, as side x 64 + unit + 1 in mV.
vmu0   mu0   0 pulse(1 0 3300n 1n 1n 499n 1000n)
vmu1   mu1   0 pulse(1 0 3300n 1n 1n 999n 2000n)
vmu2   mu2   0 pulse(1 0 3300n 1n 1n 1999n 4000n)
vmu3   mu3   0 pulse(1 0 3300n 1n 1n 3999n 8000n)
vmu4   mu4   0 pulse(1 0 3300n 1n 1n 7999n 16000n)
vmu5   mu5   0 pulse(1 0 3300n 1n 1n 15999n 32000n)
vmside mside 0 pulse(0 1 35300n 1n 1n 31999n 64000n)
bunitv unitv 0 v = 1m * (1 + v(mu0) + 2 * v(mu1) + 4 * v(mu2) + 8 * v(mu3) + 16 * v(mu4) + 32 * v(mu5) + 64 * v(mside))

xlogic clkl rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 dwa_en test_en test_side tu0 tu1 tu2 tu3 tu4 tu5 stby thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 sel_p sel_n raz ready vddl 0 dac_logic_cosim vdd={vdd}

xstart xdut.sump xdut.sumn xdut.xlsbp.br xdut.xlsbn.br outp outn xdut.cmc xdut.vcmi xdut.vcmc settled_start

* KLU: the extracted LSB sub-array's coupling capacitors made the default
* solver twice as slow. chgtol: ngspice's charge floor of 1e-14 C held the
* step near 40 ps for 6 ns after every clock edge; at 1e-12 C a cycle takes a
* third of the time points, and the figure stays within its scatter over
* chgtol (design notes 1.11).
.options klu chgtol=1e-12

.control
set num_threads=1

* element errors
* Each named unit, its MIM with its plate-to-plate wire load, is moved by SIZE
* of its own value at the corner, read 1 ns into the run. Only the MIM is
* altered, by SIZE of the whole unit, so the unit moves by exactly SIZE. The
* run stops there because nothing may come before it: with d_cosim loaded,
* ngspice crashes on a vector made before the first analysis, and a separate
* operating point leaves the co-simulator without its ports in the transient
* that follows. The units' values before and after are printed for the
* extraction.
save v(outp) v(outn) v(unitv)
stop when time > 1n
tran 20n 67520n
let size = 0.005

* +SIZE on the first four units, -SIZE on the last four
set sides = ( p p  n  n  p  p  n n  )
set units = ( 3 40 22 61 17 58 6 35 )
let k = 0
repeat 8
  let k = k + 1
  let sign = 1 - 2 * (k gt 4)
  set side = $sides[$&k]
  set index = $units[$&k]
  let mim = @c.xdut.xmsb{$side}.xc{$index}.c1[capacitance]
  let before = mim + @c.xdut.xmsb{$side}.cw_plate{$index}[capacitance]
  let after = before * (1 + sign * size)
  alter @c.xdut.xmsb{$side}.xc{$index}.c1[capacitance] = mim + after - before
  echo "capacitor xmsb{$side}.xc{$index} $&before $&after"
end
delete all
resume
wrdata capture.txt v(outp) v(outn) v(unitv)
.endc
.end
