* ------------------------------------------------------------------------------
* cf_array.spice  -  feedback capacitors and differential reset
* ------------------------------------------------------------------------------
* RAZ resets Cf differentially (SUMP to SUMN, OUTP to OUTN) and only during
* phi1, so the summing nodes stay at VCMI and the array can still transfer its
* charge in the following phi2. RZB also goes to the OTA, which joins its
* first-stage outputs during the reset.

.subckt cf_array SUMP SUMN OUTP OUTN RAZ PH1 RZB VDD VSS

* feedback capacitors
* 64 Cu a side as four 16 Cu plates; DCT gain does not depend on Cf, so no
* unit matching is needed. Top plate on the summing node.
xcfp0 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
xcfp1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
xcfp2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
xcfp3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
xcfn0 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
xcfn1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
xcfn2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45
xcfn3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 w=20.45 l=20.45

* reset gate, RZ = RAZ and PH1
xrzb_n1 RZB RAZ N1  VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrzb_n2 N1  PH1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrzb_p1 RZB RAZ VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrzb_p2 RZB PH1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrz_n   RZ  RZB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrz_p   RZ  RZB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* reset switches
* Summing nodes sit at VCMI, so one NMOS serves. The outputs span 0.5 to
* 1.1 V and need a low-threshold transmission gate, which clears Cf in a few
* ns at the slow corner.
xrs_sum SUMP RZ  SUMN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrs_on  OUTP RZ  OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xrs_op  OUTP RZB OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 ad=1.74 as=1.74 pd=12.58 ps=12.58

.ends cf_array
