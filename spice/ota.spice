* ------------------------------------------------------------------------------
* ota.spice  -  two-stage fully differential OTA
* ------------------------------------------------------------------------------
* INP rises, OUTP falls. Folded cascode with PMOS inputs, then NMOS common-
* source outputs with Miller compensation. Sizes from tools/size_ota.py.
*
* Every current comes from repeated identical fingers of three kinds, so each
* mirror is a whole ratio of one device:
*   P finger  pfet_01v8_lvt W 12.36 L 2 on VBP, the bias reference's own
*             mirror finger (8.9 uA at tt)
*   N finger  nfet_01v8 W 4 L 1: folding sinks, output drivers, trim sinks
*             and their replicas in the bias block
*   cascode fingers, NMOS W 4 L 1 and PMOS lvt W 12 L 1, one per P finger of
*             the branch, as the VCASN and VCASP replicas in the bias block
* The first stage's common-mode feedback sets the sinks' gates (cm1), so the
* first-stage outputs rest at the gate voltage of an N finger at its share of
* the current, and the output drivers, of the same finger, mirror the sinks.
* The P-finger sources of the second stage give a little more than the
* drivers take; the trim sinks on CMC take the rest and set the output
* common mode. VBN is not used here: it stays in the port list for dac_core.
* RZB low joins the first-stage outputs during the reset of Cf.

.subckt ota INP INN OUTP OUTN CMC VBP VBN VCASP VCASN STBY RZB VDD VSS

* ==============================================================================
* First stage
* ==============================================================================

* tail, 12 P fingers
xmp0  tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=148.32 l=2 nf=12 ad=43.01 as=43.01 pd=303.6 ps=303.6

* input pair, lvt for source headroom at 1.62 V, body on the tail
xmp1a fa INP tail tail sky130_fd_pr__pfet_01v8_lvt w=73.51 l=0.5 nf=1 ad=21.32 as=21.32 pd=147.6 ps=147.6
xmp1b fb INN tail tail sky130_fd_pr__pfet_01v8_lvt w=73.51 l=0.5 nf=1 ad=21.32 as=21.32 pd=147.6 ps=147.6

* folding sinks, 12 N fingers each, gates on the sensed common mode: each
* carries half the tail and one load
xmn1a fa cm1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=103 ps=103
xmn1b fb cm1 VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=103 ps=103

* NMOS cascodes, 6 fingers, gate on the replica-biased VCASN
xmn2a xa VCASN fa VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48
xmn2b xb VCASN fb VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=6 ad=6.96 as=6.96 pd=51.48 ps=51.48

* PMOS cascodes, 6 fingers, gate on the replica-biased VCASP
xmp2a xa VCASP la VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=6 ad=20.88 as=20.88 pd=147.5 ps=147.5
xmp2b xb VCASP lb VDD sky130_fd_pr__pfet_01v8_lvt w=72 l=1 nf=6 ad=20.88 as=20.88 pd=147.5 ps=147.5

* loads, 6 P fingers each on VBP
xmp3a la VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=74.16 l=2 nf=6 ad=21.51 as=21.51 pd=151.8 ps=151.8
xmp3b lb VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=74.16 l=2 nf=6 ad=21.51 as=21.51 pd=151.8 ps=151.8

* common-mode sense of the first stage
* Pseudo-resistors set the DC level of cm1 and the capacitors carry the loop
* above a few kilohertz. Each side has two paths, so that one of them
* conducts wherever a start-up leaves the outputs (DR-17): eight 20 um
* low-threshold NMOS with their gates on VDD, which conduct while the outputs
* are low, and two 20 um low-threshold PMOS with their gates on VSS and their
* well on cm1, which conduct while they are high. A release at ss, -20 C
* first drives the outputs to VDD while cm1 catches up; with the NMOS path
* alone they took 14 us to come back, with both 4 us. At the operating point
* the two paths are a few megohms a side and cost the loop gain about 2 dB.
* Regular-threshold NMOS of this size stop ngspice's operating point at
* ss, -20 C.
xmnra1 xa   VDD pra1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnra2 pra1 VDD pra2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnra3 pra2 VDD pra3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnra4 pra3 VDD pra4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnra5 pra4 VDD pra5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnra6 pra5 VDD pra6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnra7 pra6 VDD pra7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnra8 pra7 VDD cm1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpra1 xa   VSS qra1 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpra2 qra1 VSS cm1  cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrb1 xb   VDD prb1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrb2 prb1 VDD prb2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrb3 prb2 VDD prb3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrb4 prb3 VDD prb4 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrb5 prb4 VDD prb5 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrb6 prb5 VDD prb6 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrb7 prb6 VDD prb7 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnrb8 prb7 VDD cm1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprb1 xb   VSS qrb1 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmprb2 qrb1 VSS cm1  cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcsa  xa cm1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsb  xb cm1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ==============================================================================
* Second stage
* ==============================================================================

* output drivers, 12 N fingers: the same finger and gate voltage as the
* sinks, so each carries 12 fingers' current
xmn5a OUTN xa VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=103 ps=103
xmn5b OUTP xb VSS VSS sky130_fd_pr__nfet_01v8 w=48 l=1 nf=12 ad=13.92 as=13.92 pd=103 ps=103

* output current sources, 20 P fingers
xmp5a OUTN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=247.2 l=2 nf=20 ad=71.69 as=71.69 pd=506 ps=506
xmp5b OUTP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=247.2 l=2 nf=20 ad=71.69 as=71.69 pd=506 ps=506

* common-mode trim sinks, 8 N fingers on CMC, about 40 % of the output
* current: enough gm for the CMFB loop to cross near 3 MHz
xmn6a OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
xmn6b OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64

* Miller compensation with nulling resistor, Rz about 3/gm of the driver
xrza OUTN ma VSS sky130_fd_pr__res_high_po_1p41 l=7.08
xcca ma xa sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
xrzb OUTP mb VSS sky130_fd_pr__res_high_po_1p41 l=7.08
xccb mb xb sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76

* ==============================================================================
* Standby
* ==============================================================================
* With the bias off nothing carries current, and every node whose charge the
* loops would have to undo after a release is held at VSS: the first-stage
* outputs and cm1 together, so the sense capacitors start with the zero
* volts that they hold in operation, and the outputs with CMC, so the CMFB's
* sense capacitors start near their VCM - VCMC of under 0.15 V.

xsba xa   STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbb xb   STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbc cm1  STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbp OUTP STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbn OUTN STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsbm CMC  STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==============================================================================
* Reset
* ==============================================================================

* RZB is low while Cf is reset. The first-stage outputs are joined then, so
* the output stage is balanced and lets the RAZ switches pull the outputs
* together; otherwise it kept 40 % of the last output across them. They rest
* near 0.7 V, where a PMOS alone is 15 to 100 kohm and would take up to
* 0.5 us to clear the Miller capacitors, so an NMOS on the inverted RZB joins
* them too. While the outputs come together, the Miller capacitors drive a
* current into the join, and the difference that it leaves across the join
* drives the outputs apart again through the output stage: at ss, -20 C,
* 1.62 V a 1 um NMOS left 4.8 % of the output at the end of phi1. The 8 um
* NMOS leaves under 0.01 %.
xrzi_n rz RZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrzi_p rz RZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xraz  xa RZB xb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrazn xa rz  xb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* The first-stage outputs also join cm1 during the reset. After a standby
* release the load current lifts xa and xb while the sense capacitors carry
* only a third of that step onto cm1, and the first stage overshot to
* 1.5 V and held the outputs at VSS for 3 us. In operation xa, xb and cm1
* sit within a few millivolts of each other, so the join moves nothing then.
xrzc  xa rz  cm1 VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ota
