* ------------------------------------------------------------------------------
* dac_core.spice  -  both sides of the DAC wired together
* ------------------------------------------------------------------------------
* Each side: MSB and LSB sub-arrays sharing one top node through Cs, the OTA's
* summing node, and Cf. TH buses and their complements are shared by the
* sides; SEL_P and SEL_N pick the sides that may take their reference.
* Supplies lead the long port lists: ngspice reads a node named like a
* parameter (VDD) as that parameter when it stands past about the hundredth
* node of a subcircuit call.

.subckt dac_core VDD VSS VREFP VREFN VCM CLK STBY THM0 THM1 THM2 THM3 THM4 THM5 THM6 THM7 THM8 THM9 THM10 THM11 THM12 THM13 THM14 THM15 THM16 THM17 THM18 THM19 THM20 THM21 THM22 THM23 THM24 THM25 THM26 THM27 THM28 THM29 THM30 THM31 THM32 THM33 THM34 THM35 THM36 THM37 THM38 THM39 THM40 THM41 THM42 THM43 THM44 THM45 THM46 THM47 THM48 THM49 THM50 THM51 THM52 THM53 THM54 THM55 THM56 THM57 THM58 THM59 THM60 THM61 THM62 THL0 THL1 THL2 THL3 THL4 THL5 THL6 THL7 THL8 THL9 THL10 THL11 THL12 THL13 THL14 THL15 THL16 THL17 THL18 THL19 THL20 THL21 THL22 THL23 THL24 THL25 THL26 THL27 THL28 THL29 THL30 THL31 THL32 THL33 THL34 THL35 THL36 THL37 THL38 THL39 THL40 THL41 THL42 THL43 THL44 THL45 THL46 THL47 THL48 THL49 THL50 THL51 THL52 THL53 THL54 THL55 THL56 THL57 THL58 THL59 THL60 THL61 THL62 SEL_P SEL_N RAZ CLKL OUTP OUTN

* clocks and bias
xclk  CLK STBY PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CLKL VDD VSS clkgen
xbias STBY VBP VBN VCASP VCASN VCMI VCMC VDD VSS bias

* amplifier
xota  SUMP SUMN OUTP OUTN CMC VBP VBN VCASP VCASN STBY RZB VDD VSS ota
xcmfb OUTP OUTN VCM VCMC CMC PH1 PH1B PH2 PH2B VDD VSS cmfb
xcf   SUMP SUMN OUTP OUTN RAZ PH1 RZB VDD VSS cf_array

* common-mode reset in RAZ: summing nodes to VCMI, outputs to VCM
xcmr  SUMP SUMN OUTP OUTN VCMI VCM RZB VDD VSS cm_reset

* TH buffers, sub-arrays and wiring
.include spice/dac_array.spice

.ends dac_core
