* ------------------------------------------------------------------------------
* ota.spice  -  two-stage fully differential OTA
* ------------------------------------------------------------------------------
* INP rises, OUTP falls. Sizes from tools/size_ota.py. RZB low joins the
* first-stage outputs during the reset of Cf.

.subckt ota INP INN OUTP OUTN CMC VBP VBN VCASP VCASN STBY RZB VDD VSS

* ==============================================================================
* First stage
* ==============================================================================

* tail, 12 copies of the reference mirror
xmp0  tail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=74.16 l=1 nf=1 ad=21.51 as=21.51 pd=148.9 ps=148.9

* input pair, lvt for source headroom at 1.62 V, body on the tail
xmp1a fa INP tail tail sky130_fd_pr__pfet_01v8_lvt w=73.51 l=0.5 nf=1 ad=21.32 as=21.32 pd=147.6 ps=147.6
xmp1b fb INN tail tail sky130_fd_pr__pfet_01v8_lvt w=73.51 l=0.5 nf=1 ad=21.32 as=21.32 pd=147.6 ps=147.6

* folding sinks, 12 copies of the reference diode
xmn1a fa VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24.6 l=2 nf=1 ad=7.13 as=7.13 pd=49.8 ps=49.8
xmn1b fb VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24.6 l=2 nf=1 ad=7.13 as=7.13 pd=49.8 ps=49.8

* NMOS cascodes
xmn2a xa VCASN fa VSS sky130_fd_pr__nfet_01v8 w=9.89 l=0.5 nf=1 ad=2.87 as=2.87 pd=20.36 ps=20.36
xmn2b xb VCASN fb VSS sky130_fd_pr__nfet_01v8 w=9.89 l=0.5 nf=1 ad=2.87 as=2.87 pd=20.36 ps=20.36

* PMOS cascodes
xmp2a xa VCASP la VDD sky130_fd_pr__pfet_01v8_lvt w=37.84 l=0.5 nf=1 ad=10.97 as=10.97 pd=76.26 ps=76.26
xmp2b xb VCASP lb VDD sky130_fd_pr__pfet_01v8_lvt w=37.84 l=0.5 nf=1 ad=10.97 as=10.97 pd=76.26 ps=76.26

* loads, 3 units each, gate on the sensed common mode
xmp3a la cm1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70.5 l=1 nf=1 ad=20.45 as=20.45 pd=141.58 ps=141.58
xmp3b lb cm1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=70.5 l=1 nf=1 ad=20.45 as=20.45 pd=141.58 ps=141.58

* common-mode sense of the first stage
* The pseudo-resistors set the DC level of cm1 and the capacitors carry the
* loop above a few kilohertz, so the pole on cm1 cannot erode its margin.
* Each is four 20 um lvt devices with the well on cm1, so that it conducts at
* ss, -20 C too; regular-VT devices there left cm1 to junction leakage.
xmpra1 xa  VSS pra1 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpra2 pra1 VSS pra2 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpra3 pra2 VSS pra3 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpra4 pra3 VSS cm1 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmprb1 xb  VSS prb1 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmprb2 prb1 VSS prb2 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmprb3 prb2 VSS prb3 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmprb4 prb3 VSS cm1 cm1 sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcsa  xa cm1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xcsb  xb cm1 sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ==============================================================================
* Second stage
* ==============================================================================

* output devices, 10 load units so the current mirrors the loads
xmp5a OUTN xa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=235 l=1 nf=1 ad=68.15 as=68.15 pd=470.58 ps=470.58
xmp5b OUTP xb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=235 l=1 nf=1 ad=68.15 as=68.15 pd=470.58 ps=470.58

* output sinks on CMC
xmn5a OUTN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=26.68 l=1 nf=1 ad=7.74 as=7.74 pd=53.94 ps=53.94
xmn5b OUTP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=26.68 l=1 nf=1 ad=7.74 as=7.74 pd=53.94 ps=53.94

* Miller compensation with nulling resistor
xrza OUTN ma VSS sky130_fd_pr__res_high_po_1p41 l=2.05
xcca ma xa sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76
xrzb OUTP mb VSS sky130_fd_pr__res_high_po_1p41 l=2.05
xccb mb xb sky130_fd_pr__cap_mim_m3_1 w=49.76 l=49.76

* ==============================================================================
* Standby
* ==============================================================================

xstbn stbyb STBY VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xstbp stbyb STBY VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* output devices and loads off, sinks off
xoffa xa  stbyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffb xb  stbyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffc cm1 stbyb VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xoffd CMC STBY  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ==============================================================================
* Reset
* ==============================================================================

* RZB is low while Cf is reset. The first-stage outputs are joined then, so
* the output stage is balanced and lets the RAZ switches pull the outputs
* together; otherwise it kept 40 % of the last output across them.
xraz xa RZB xb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends ota
