* ------------------------------------------------------------------------------
* th_buffer.spice  -  complement of one TH line
* ------------------------------------------------------------------------------

.subckt th_buffer TH THB VDD VSS

* Drives four mux gates and about 1 mm of wire across both sides.
xn THB TH VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xp THB TH VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends th_buffer
