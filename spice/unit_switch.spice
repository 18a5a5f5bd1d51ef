* ------------------------------------------------------------------------------
* unit_switch.spice  -  bottom-plate switch of one array unit
* ------------------------------------------------------------------------------
* TH picks the reference line RL or the common-mode line CL for the bottom
* plate. The lines themselves are gated by phi1d at the array's edge, so the
* unit holds only a static mux and its phi2d gate to the output. THB comes
* from the TH line's driver in the core, shared by both sides.

.subckt unit_switch BOT RL CL OUT TH THB PH2D PH2DB VDD VSS

* line mux
* Low-threshold transmission gates: regular devices leave a dead zone around
* 0.8 V at ss, -20 C, 1.62 V (1.5 Mohm). Minimum size settles a 53 fF unit
* to 0.1 LSB in under 30 ns there.
xrl_n  RL TH  BOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrl_p  RL THB BOT VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xcl_n  CL THB BOT VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcl_p  CL TH  BOT VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phi2d gate to the output
* In the loop during phi2: 0.84 um keeps the unit's pole above 150 MHz at the
* slow corner, ten times the OTA's unity-gain frequency.
xph2_n BOT PH2D  OUT VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xph2_p BOT PH2DB OUT VDD sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends unit_switch
