* ------------------------------------------------------------------------------
* cmfb.spice  -  switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* CMC = VCMC + (OUTP + OUTN)/2 - VCM once the refresh capacitors have settled.

.subckt cmfb OUTP OUTN VCM VCMC CMC PH1 PH1B PH2 PH2B VDD VSS

* sense capacitors, 0.1 pF each
* CMC drives only the OTA's trim sinks (about 0.3 pF of gate), so small sense
* capacitors serve, and each refresh moves CMC about half of the way to
* its target: the loop settles within a few cycles of a standby release.
xcsp OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcsn OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* refresh capacitors, 0.25 pF each
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* phi1: store VCM - VCMC
* Low-threshold transmission gates: VCM and the outputs sit in the dead zone
* of regular devices at the slow corner.
xs1n rtp PH1  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1p rtp PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs2n rbp PH1  VCMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs2p rbp PH1B VCMC VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs3n rtn PH1  VCM VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs3p rtn PH1B VCM VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs4n rbn PH1  VCMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs4p rbn PH1B VCMC VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* phi2: refresh across the outputs and CMC
xs5n rtp PH2  OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs5p rtp PH2B OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs6n rbp PH2  CMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs6p rbp PH2B CMC VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs7n rtn PH2  OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs7p rtn PH2B OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xs8n rbn PH2  CMC VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs8p rbn PH2B CMC VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* DC path for CMC
* Ten long low-threshold NMOS with their gates on VDD tie CMC to VCMC at DC,
* so an operating point or a power-up starts with the control near its
* target: about 5 Mohm (3 to 6 Mohm over the corners) against the refresh
* network's 1 Mohm at 2 MHz. The long regular PMOS that did this before were
* 2 Gohm at the control's present level, and left CMC of an operating point
* to leakage. The tie lets the refresh network carry about 80 % of an output
* common-mode error onto CMC, which is enough for the few millivolts by
* which the replica behind VCMC misses.
xdc1  CMC  VDD dc1  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc2  dc1  VDD dc2  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc3  dc2  VDD dc3  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc4  dc3  VDD dc4  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc5  dc4  VDD dc5  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc6  dc5  VDD dc6  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc7  dc6  VDD dc7  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc8  dc7  VDD dc8  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc9  dc8  VDD dc9  VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc10 dc9  VDD VCMC VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cmfb
