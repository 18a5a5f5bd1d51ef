* ------------------------------------------------------------------------------
* bias.spice  -  beta-multiplier reference with start-up and standby
* ------------------------------------------------------------------------------
* Sizes from tools/size_ota.py.

.subckt bias STBY VBP VBN VCASP VCASN VCMI VCMC VDD VSS

* ==============================================================================
* Reference, K = 4
* ==============================================================================

* diode, same L as the folding sinks
xmn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.05 l=2 nf=1 ad=0.59 as=0.59 pd=4.68 ps=4.68
xmn2 VBP VBN nr  VSS sky130_fd_pr__nfet_01v8 w=8.2 l=2 nf=1 ad=2.38 as=2.38 pd=16.98 ps=16.98

* R = 2(1 - 1/sqrt K)/gm of xmn1, trimmed for 10 uA
xrref nr VSS VSS sky130_fd_pr__res_high_po_0p35 l=13.5

* mirror, lvt for headroom at 1.62 V
xmp3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.18 l=1 nf=1 ad=1.79 as=1.79 pd=12.94 ps=12.94
xmp4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.18 l=1 nf=1 ad=1.79 as=1.79 pd=12.94 ps=12.94

* ==============================================================================
* Start-up
* ==============================================================================
* su is high while VBN is low and pulls VBP down. Once the reference runs,
* xmnk (twice the reference diode) holds su near VSS. The pull-up is a long
* regular-threshold device gated by VBN, so it is nearly off once VBN is up,
* and it is cut in standby.

xmns VBP su VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnk su VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4.1 l=2 nf=1 ad=1.19 as=1.19 pd=8.78 ps=8.78
xmpu1 pu STBY VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2 su VBN pu VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmnr su STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ==============================================================================
* Cascode, input common-mode and CMFB reference lines
* ==============================================================================

* VCASN, 5 uA into a long diode
xmpc1 VCASN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.09 l=1 nf=1 ad=0.9 as=0.9 pd=6.76 ps=6.76
xmncas VCASN VCASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.45 l=4 nf=1 ad=0.13 as=0.13 pd=1.48 ps=1.48

* VCASP, 5 uA from a long diode, tracks VDD
xmnc2 VCASP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1.03 l=2 nf=1 ad=0.3 as=0.3 pd=2.64 ps=2.64
xmpcas VCASP VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2.72 l=4 nf=1 ad=0.79 as=0.79 pd=6.02 ps=6.02

* VCMI = 10 uA x 40 kohm, bypassed for the top-plate reset
xmpc3 VCMI VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.18 l=1 nf=1 ad=1.79 as=1.79 pd=12.94 ps=12.94
xrcmi VCMI VSS VSS sky130_fd_pr__res_high_po_0p35 l=38.99
xccmi VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* VCMC, replica of the output sink at 1/20 of its current
xmpc4 VCMC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6.18 l=1 nf=1 ad=1.79 as=1.79 pd=12.94 ps=12.94
xmncmc VCMC VCMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.33 l=1 nf=1 ad=0.39 as=0.39 pd=3.24 ps=3.24

* ==============================================================================
* Standby
* ==============================================================================

xstbn stbyb STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstbp stbyb STBY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

xoff1 VBP   stbyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff2 VCASP stbyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
xoff3 VBN   STBY  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff4 VCASN STBY  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoff5 VCMC  STBY  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias
