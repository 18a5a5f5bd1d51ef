* ------------------------------------------------------------------------------
* unit_switch.spice  -  bottom-plate switch of one array unit
* ------------------------------------------------------------------------------
* TH picks the reference line RL or the common-mode line CL for the bottom
* plate. The lines themselves are gated by phi1d at the array's edge, so the
* unit holds only a static mux and its phi2d gate to the output. THB comes
* from the TH line's driver in the core, shared by both sides.

.subckt unit_switch BOT RL CL OUT TH THB PH2D PH2DB VDD VSS

* line mux
* Transmission gates, because VCM and VREFP sit too high for a lone NMOS at
* 1.62 V. Minimum size: a 53 fF unit settles in about 1 ns through 10 kohm.
xrl_n  RL TH  BOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl_p  RL THB BOT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_n  CL THB BOT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_p  CL TH  BOT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* phi2d gate to the output
xph2_n BOT PH2D  OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xph2_p BOT PH2DB OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends unit_switch
