* ------------------------------------------------------------------------------
* phi2_network.spice  -  the OTA in the converter's held phi2 network
* ------------------------------------------------------------------------------
* Included by the loop and model benches. The blocks are wired as in
* dac_core with the clock generator held in phi2 and code 2048 on the TH
* lines; the summing nodes and CMC are left to the including deck.

* The listed cells come from signoff; the MSB sub-array is not one of them.
.include spice/msb_array.spice

* ==============================================================================
* Supply, references and static phi2
* ==============================================================================
* References through 200 ohm as in the fixture. CLK low holds the generator in
* phi2 (PH2, PH2D high; PH1, PH1D low), which the operating point checks.

vdd   VDD 0 {vdd}
vvss  VSS 0 0
vrefp vrefp_src 0 {vrefp}
vrefn vrefn_src 0 {vrefn}
vvcm  vcm_src   0 {vcm}
rrefp vrefp_src VREFP 200
rrefn vrefn_src VREFN 200
rvcm  vcm_src   VCM   200
vclk  CLK  0 0
vstby STBY 0 0
vraz  RAZ  0 0
vselp SEL_P 0 {vdd}
vseln SEL_N 0 {vdd}

* code 2048: MSB units 0 to 31 on, the other MSB units and every LSB unit off
vthhi thhi 0 {vdd}
vthlo thlo 0 0
rththm0 THM0 thhi 1
rththm1 THM1 thhi 1
rththm2 THM2 thhi 1
rththm3 THM3 thhi 1
rththm4 THM4 thhi 1
rththm5 THM5 thhi 1
rththm6 THM6 thhi 1
rththm7 THM7 thhi 1
rththm8 THM8 thhi 1
rththm9 THM9 thhi 1
rththm10 THM10 thhi 1
rththm11 THM11 thhi 1
rththm12 THM12 thhi 1
rththm13 THM13 thhi 1
rththm14 THM14 thhi 1
rththm15 THM15 thhi 1
rththm16 THM16 thhi 1
rththm17 THM17 thhi 1
rththm18 THM18 thhi 1
rththm19 THM19 thhi 1
rththm20 THM20 thhi 1
rththm21 THM21 thhi 1
rththm22 THM22 thhi 1
rththm23 THM23 thhi 1
rththm24 THM24 thhi 1
rththm25 THM25 thhi 1
rththm26 THM26 thhi 1
rththm27 THM27 thhi 1
rththm28 THM28 thhi 1
rththm29 THM29 thhi 1
rththm30 THM30 thhi 1
rththm31 THM31 thhi 1
rththm32 THM32 thlo 1
rththm33 THM33 thlo 1
rththm34 THM34 thlo 1
rththm35 THM35 thlo 1
rththm36 THM36 thlo 1
rththm37 THM37 thlo 1
rththm38 THM38 thlo 1
rththm39 THM39 thlo 1
rththm40 THM40 thlo 1
rththm41 THM41 thlo 1
rththm42 THM42 thlo 1
rththm43 THM43 thlo 1
rththm44 THM44 thlo 1
rththm45 THM45 thlo 1
rththm46 THM46 thlo 1
rththm47 THM47 thlo 1
rththm48 THM48 thlo 1
rththm49 THM49 thlo 1
rththm50 THM50 thlo 1
rththm51 THM51 thlo 1
rththm52 THM52 thlo 1
rththm53 THM53 thlo 1
rththm54 THM54 thlo 1
rththm55 THM55 thlo 1
rththm56 THM56 thlo 1
rththm57 THM57 thlo 1
rththm58 THM58 thlo 1
rththm59 THM59 thlo 1
rththm60 THM60 thlo 1
rththm61 THM61 thlo 1
rththm62 THM62 thlo 1
rththl0 THL0 thlo 1
rththl1 THL1 thlo 1
rththl2 THL2 thlo 1
rththl3 THL3 thlo 1
rththl4 THL4 thlo 1
rththl5 THL5 thlo 1
rththl6 THL6 thlo 1
rththl7 THL7 thlo 1
rththl8 THL8 thlo 1
rththl9 THL9 thlo 1
rththl10 THL10 thlo 1
rththl11 THL11 thlo 1
rththl12 THL12 thlo 1
rththl13 THL13 thlo 1
rththl14 THL14 thlo 1
rththl15 THL15 thlo 1
rththl16 THL16 thlo 1
rththl17 THL17 thlo 1
rththl18 THL18 thlo 1
rththl19 THL19 thlo 1
rththl20 THL20 thlo 1
rththl21 THL21 thlo 1
rththl22 THL22 thlo 1
rththl23 THL23 thlo 1
rththl24 THL24 thlo 1
rththl25 THL25 thlo 1
rththl26 THL26 thlo 1
rththl27 THL27 thlo 1
rththl28 THL28 thlo 1
rththl29 THL29 thlo 1
rththl30 THL30 thlo 1
rththl31 THL31 thlo 1
rththl32 THL32 thlo 1
rththl33 THL33 thlo 1
rththl34 THL34 thlo 1
rththl35 THL35 thlo 1
rththl36 THL36 thlo 1
rththl37 THL37 thlo 1
rththl38 THL38 thlo 1
rththl39 THL39 thlo 1
rththl40 THL40 thlo 1
rththl41 THL41 thlo 1
rththl42 THL42 thlo 1
rththl43 THL43 thlo 1
rththl44 THL44 thlo 1
rththl45 THL45 thlo 1
rththl46 THL46 thlo 1
rththl47 THL47 thlo 1
rththl48 THL48 thlo 1
rththl49 THL49 thlo 1
rththl50 THL50 thlo 1
rththl51 THL51 thlo 1
rththl52 THL52 thlo 1
rththl53 THL53 thlo 1
rththl54 THL54 thlo 1
rththl55 THL55 thlo 1
rththl56 THL56 thlo 1
rththl57 THL57 thlo 1
rththl58 THL58 thlo 1
rththl59 THL59 thlo 1
rththl60 THL60 thlo 1
rththl61 THL61 thlo 1
rththl62 THL62 thlo 1

* ==============================================================================
* Converter blocks, as in spice/dac_core.spice
* ==============================================================================

xclk  CLK STBY PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CLKL VDD VSS clkgen
xbias STBY VBP VBN VCASP VCASN VCMI VCMC VDD VSS bias
xota  SUMP SUMN DRVP DRVN CMC VBP VBN VCASP VCASN STBY RZB VDD VSS ota
xcmfb OUTP OUTN VCM VCMC CMC PH1 PH1B PH2 PH2B VDD VSS cmfb
xcf   SUMP SUMN OUTP OUTN RAZ PH1 RZB VDD VSS cf_array

xcmr  SUMP SUMN OUTP OUTN VCMI VCM RZB VDD VSS cm_reset
.include spice/dac_array.spice

* Tian probes between the OTA outputs and everything they drive
vprp DRVP OUTP dc 0 ac 0
iprp 0 DRVP dc 0 ac 0
vprn DRVN OUTN dc 0 ac 0
iprn 0 DRVN dc 0 ac 0

* fixture loads
cload_p OUTP 0 5p
cload_n OUTN 0 5p

* Starting values: the clock generator's phi2 state and the analog nodes near
* their values; without them each operating point took some 1,800 Newton
* iterations (about 30 s) through gmin and source stepping.
.nodeset v(CLKL)={vdd} v(PH1)=0 v(PH1B)={vdd} v(PH1D)=0 v(PH1DB)={vdd} v(PH2)={vdd} v(PH2B)=0 v(PH2D)={vdd} v(PH2DB)=0 v(RZB)={vdd} v(xcf.rz)=0
.nodeset v(xclk.ck0)={vdd} v(xclk.ck1)=0 v(xclk.ckb)={vdd} v(xclk.l1)=0 v(xclk.a1)=0 v(xclk.a2)={vdd} v(xclk.a4)={vdd} v(xclk.a5)=0 v(xclk.a6)={vdd}
.nodeset v(xclk.b1)={vdd} v(xclk.b2)=0 v(xclk.b4)=0 v(xclk.b5)={vdd} v(xclk.b6)=0 v(xclk.p1l)=0 v(xclk.p2l)={vdd}
.nodeset v(VBP)={vdd-0.7} v(VBN)=0.84 v(xbias.su)=0 v(VCASP)={vdd-1.08} v(VCASN)=1.08 v(VCMI)=0.4 v(VCMC)=0.71
.nodeset v(xota.xa)=0.72 v(xota.xb)=0.72 v(xota.cm1)=0.72 v(xota.fa)=0.3 v(xota.fb)=0.3 v(xota.la)={vdd-0.39} v(xota.lb)={vdd-0.39} v(xota.tail)={vdd-0.9}
.nodeset v(OUTP)=0.8 v(OUTN)=0.8 v(CMC)=0.71
