* ------------------------------------------------------------------------------
* cm_reset.spice  -  common-mode reset of the summing nodes and the outputs
* ------------------------------------------------------------------------------
* RAZ resets Cf only differentially (cf_array). In the same phase these
* switches take the summing nodes to VCMI and the outputs to VCM, so that Cf
* leaves standby with the common-mode charge of operation and each reset
* starts the OTA from its operating point (design notes 2.16). They close in
* every test-mode reset too, where they raise the testmode bench's error at
* tt from 0.0018 to 0.0146 %. RZB is low during the reset.

.subckt cm_reset SUMP SUMN OUTP OUTN VCMI VCM RZB VDD VSS

* RZB inverted locally for the four NMOS switches (16 um of gate)
xrzc_n rzc RZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrzc_p rzc RZB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* summing nodes to VCMI (about 0.4 V): an NMOS alone has 1 V of overdrive
xsrp SUMP rzc VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsrn SUMN rzc VCMI VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs to VCM (0.8 V): mid-rail, so a low-threshold transmission gate
xorp_n OUTP rzc VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xorp_p OUTP RZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xorn_n OUTN rzc VCM VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xorn_p OUTN RZB VCM VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends cm_reset
