* ------------------------------------------------------------------------------
* cmfb.spice  -  switched-capacitor common-mode feedback
* ------------------------------------------------------------------------------
* CMC = VCMC + (OUTP + OUTN)/2 - VCM once the refresh capacitors have settled.

* transmission gate
.subckt cmfb_tg A B PH PHB VDD VSS
xn A PH  B VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp A PHB B VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmfb_tg

.subckt cmfb OUTP OUTN VCM VCMC CMC PH1 PH1B PH2 PH2B VDD VSS

* sense capacitors, 1.5 pF each against about 0.5 pF of gate on CMC
xcsp OUTP CMC sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
xcsn OUTN CMC sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24

* refresh capacitors, 0.25 pF each
xcrp rtp rbp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcrn rtn rbn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* phi1: store VCM - VCMC
xs1 rtp VCM  PH1 PH1B VDD VSS cmfb_tg
xs2 rbp VCMC PH1 PH1B VDD VSS cmfb_tg
xs3 rtn VCM  PH1 PH1B VDD VSS cmfb_tg
xs4 rbn VCMC PH1 PH1B VDD VSS cmfb_tg

* phi2: refresh across the outputs and CMC
xs5 rtp OUTP PH2 PH2B VDD VSS cmfb_tg
xs6 rbp CMC  PH2 PH2B VDD VSS cmfb_tg
xs7 rtn OUTN PH2 PH2B VDD VSS cmfb_tg
xs8 rbn CMC  PH2 PH2B VDD VSS cmfb_tg

.ends cmfb
