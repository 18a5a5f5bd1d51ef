* ------------------------------------------------------------------------------
* bias.spice  -  beta-multiplier reference with start-up, replicas and standby
* ------------------------------------------------------------------------------
* Sizes from tools/size_ota.py. The reference mirror is the OTA's P finger
* (pfet_01v8_lvt W 12.36 L 2); every branch here is one or more of it.
* VCASN, VCASP and VCMC come from replicas of the devices that they bias, at
* the same current density, so they follow those devices over the corners.

.subckt bias STBY VBP VBN VCASP VCASN VCMI VCMC VDD VSS

* ==============================================================================
* Reference, K = 4
* ==============================================================================

* diode and K branch
xmn1 VBN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.05 l=2 nf=1 ad=0.59 as=0.59 pd=4.68 ps=4.68
xmn2 VBP VBN nr  VSS sky130_fd_pr__nfet_01v8 w=8.2 l=2 nf=1 ad=2.38 as=2.38 pd=16.98 ps=16.98

* R = 2(1 - 1/sqrt K)/gm of xmn1; 8.9 uA at tt with the L = 2 mirror
xrref nr VSS VSS sky130_fd_pr__res_high_po_0p35 l=13.5

* mirror, one P finger each, lvt for headroom at 1.62 V
xmp3 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.36 l=2 nf=1 ad=3.584 as=3.584 pd=25.3 ps=25.3
xmp4 VBN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.36 l=2 nf=1 ad=3.584 as=3.584 pd=25.3 ps=25.3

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
* Cascode lines
* ==============================================================================
* Each line is a diode of the cascode's own finger at the cascode's current
* density, standing on a long device whose gate is on the line itself. That
* device is in triode, so its drop rises with the overdrive of the line, as
* the saturation voltage of the device under the cascode does; and the diode
* sits at the cascode's source voltage, so its threshold carries the same
* body effect. The cascode's source then sits where the bottom device's drop
* puts it: 0.23 to 0.37 V under the NMOS cascodes (folding sinks), 0.30 to
* 0.42 V under the PMOS cascodes (loads), each more than 120 mV above the
* device's saturation voltage at every corner and crossing.

* VCASN: one P finger into the NMOS cascode finger on a 0.42/1 triode device
xmpc1 VCASN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.36 l=2 nf=1 ad=3.584 as=3.584 pd=25.3 ps=25.3
xmncd VCASN VCASN rn VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmncb rn VCASN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VCASP: a copy of the reference diode's current out of the PMOS cascode
* finger on a 1/1 triode device
xmnc2 VCASP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2.05 l=2 nf=1 ad=0.5945 as=0.5945 pd=4.68 ps=4.68
xmpcd VCASP VCASP rp VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmpcb rp VCASP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==============================================================================
* Input common-mode line
* ==============================================================================

* VCMI = one P finger x 40 kohm, bypassed for the top-plate reset
xmpc3 VCMI VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.36 l=2 nf=1 ad=3.584 as=3.584 pd=25.3 ps=25.3
xrcmi VCMI VSS VSS sky130_fd_pr__res_high_po_0p35 l=38.99
xccmi VCMI VSS sky130_fd_pr__cap_mim_m3_1 w=44.57 l=44.57

* ==============================================================================
* CMFB reference line
* ==============================================================================
* VCMC is a quarter of one output branch of the OTA: 5 P fingers against
* 3 driver fingers, whose gate is a sink finger's diode at the sinks' current
* (the level of the first-stage outputs), and a trim pair of 2 fingers as the
* diode that sets the line. The trim sinks on CMC = VCMC then take what the
* drivers leave, at every corner, and the CMFB corrects only the few
* millivolts by which the replica misses.

xmpc5  grep VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.36 l=2 nf=1 ad=3.584 as=3.584 pd=25.3 ps=25.3
xmngr  grep grep VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpc4  VCMC VBP  VDD VDD sky130_fd_pr__pfet_01v8_lvt w=61.8 l=2 nf=5 ad=17.92 as=17.92 pd=126.5 ps=126.5
xmndr  VCMC grep VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74
xmncmc VCMC VCMC VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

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
xoff6 grep  STBY  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends bias
