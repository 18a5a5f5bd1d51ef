* ------------------------------------------------------------------------------
* line_gate.spice  -  phi1d gate of a sub-array's reference lines
* ------------------------------------------------------------------------------
* In phi1d the reference line RL takes VREF when SEL is high and VCM when it
* is low, and the common-mode line CL takes VCM. Outside phi1d both lines
* float and follow the bottom plates.

.subckt line_gate RL CL VREF VCM SEL PH1D PH1DB VDD VSS

* enables
xselb_n SELB SEL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xselb_p SELB SEL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xerb_n1 ERB  PH1D NR1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xerb_n2 NR1  SEL  VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xerb_p1 ERB  PH1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xerb_p2 ERB  SEL  VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xecb_n1 ECB  PH1D NC1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xecb_n2 NC1  SELB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xecb_p1 ECB  PH1D VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xecb_p2 ECB  SELB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drivers for the line gates, about 50 fF each
xer_n   ER   ERB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xer_p   ER   ERB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xec_n   EC   ECB  VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xec_p   EC   ECB  VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* line gates
* Up to 64 units (3.4 pF) on a line. Low-threshold gates of 10.5 um keep the
* line's time constant near 2.5 ns at VCM at the slow corner, where regular
* devices of the same size reach 21 ns.
xrv_n RL ER    VREF VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xrv_p RL ERB   VREF VDD sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58
xrc_n RL EC    VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xrc_p RL ECB   VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58
xcc_n CL PH1D  VCM  VSS sky130_fd_pr__nfet_01v8_lvt w=10.5 l=0.15 ad=3.045 as=3.045 pd=21.58 ps=21.58
xcc_p CL PH1DB VCM  VDD sky130_fd_pr__pfet_01v8_lvt w=21 l=0.35 ad=6.09 as=6.09 pd=42.58 ps=42.58

.ends line_gate
