* ------------------------------------------------------------------------------
* cmfb.spice  -  switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* CMC = VCMC + (OUTP + OUTN)/2 - VCM once the refresh capacitors have settled.

.subckt cmfb OUTP OUTN VCM VCMC CMC PH1 PH1B PH2 PH2B VDD VSS

* sense capacitors, 1.5 pF each against about 0.5 pF of gate on CMC
xcsp OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcsn OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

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
* Five long PMOS in triode, about 10 Mohm at tt, tie CMC to VCMC at DC, so an
* operating point or a power-up starts with the control near its target. Ten
* times the 1 Mohm of the refresh capacitors at 2 MHz, it leaves the sensed
* common mode within 10 %.
xdc1 CMC  VSS dc1  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc2 dc1  VSS dc2  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc3 dc2  VSS dc3  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc4 dc3  VSS dc4  VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdc5 dc4  VSS VCMC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends cmfb
