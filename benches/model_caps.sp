* model_caps: capacitances of one side of the array, by charge
* ------------------------------------------------------------------------------
* model_caps.sp  -  unit, Cs, bridge, Cf and parasitic capacitances
* ------------------------------------------------------------------------------
* One side wired as in dac_core: the MSB and LSB sub-arrays on one top node,
* the summing node on Cf, with the estimated summing-node wire load. TOP and
* SUM sit on meter sources at the corner's VCMI (parameter vcmi), whose
* currents charge 1 pF each, so the simulator's own integration counts each
* charge (1 mV a fC). A 1e12 H inductor across each meter capacitor carries
* the operating point's leakage, so the meters start at 0 V; a resistor
* would start them hundreds of volts up, where ngspice's voltage tolerance
* is larger than the charges. Every unit is selected and the bridge is floated at
* 100 ns; then, in turn:
*
*   200 ns  VREFM +0.3 V  MSB units               w_msb, charge into TOP a volt
*   300 ns  VREFL +0.3 V  LSB units               w_lsb, and r_lsb, the bridge's swing a volt
*   600 ns  OUT +0.3 V    every bottom plate      w_out and r_out; w_f, charge into SUM a volt
*   800 ns  TOP +0.1 V    the top node itself     y_top, charge drawn a volt, and r_top
*  1000 ns  SUM +0.1 V    the summing node        y_sum
*
* The meters and the bridge are written to caps.txt, from which
* model_params.py reads them just before each step and turns them into the
* model's capacitances. The LSB
* sub-array is the extracted block when signoff simulates it, and its bridge
* node keeps its schematic name, br.

.include spice/msb_array.spice

vdd   vdd  0 {vdd}
von   on   0 {vdd}
vvcm  vcmn 0 {vcm}
vvcmi vcmin 0 {vcmi}

* meters
vtops topsrc 0 pwl(0 {vcmi} 800n {vcmi} 802n {vcmi + 0.1})
vtopm top topsrc 0
ftop  0 qtop vtopm 1
ctopq qtop 0 1p
ltopq qtop 0 1e12
vsums sumsrc 0 pwl(0 {vcmi} 1000n {vcmi} 1002n {vcmi + 0.1})
vsumm sum sumsrc 0
fsum  0 qsum vsumm 1
csumq qsum 0 1p
lsumq qsum 0 1e12

* drives and phases
vrefm vrefm 0 pwl(0 {vcm} 200n {vcm} 202n {vcm + 0.3})
vrefl vrefl 0 pwl(0 {vcm} 300n {vcm} 302n {vcm + 0.3})
vout  out   0 pwl(0 {vcm} 600n {vcm} 602n {vcm + 0.3})
vph1  ph1   0 pwl(0 {vdd} 100n {vdd} 102n 0)
vph1d ph1d  0 pwl(0 {vdd} 400n {vdd} 402n 0)
vph1b ph1db 0 pwl(0 0 400n 0 402n {vdd})
vph2d ph2d  0 pwl(0 0 420n 0 422n {vdd})
vph2b ph2db 0 pwl(0 {vdd} 420n {vdd} 422n 0)

* one side
xmsb vdd 0 top sum out vrefm vcmn vcmin on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 on 0 0 ph1d ph1db ph2d ph2db msb_array
xlsb vdd 0 top out vrefl vcmn vcmin on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on on 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 on ph1 ph1d ph1db ph2d ph2db lsb_array
xcf  sum sumn out outn 0 0 rzb vdd 0 cf_array
vsumn sumn 0 {vcmi}
voutn outn 0 {vcm}
cw_sum sum 0 10f

.options klu

.control
set num_threads=1
save v(qtop) v(qsum) v(xlsb.br)
tran 1n 1100n

wrdata caps.txt v(qtop) v(qsum) v(xlsb.br)
.endc
.end
