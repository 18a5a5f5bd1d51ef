* ------------------------------------------------------------------------------
* dac_array.spice  -  TH buffers, both sides' sub-arrays and their wiring
* ------------------------------------------------------------------------------
* Instance lines, included inside dac_core and by the loop bench, so that
* the loop is closed through the same arrays as the converter.

* TH complements
xbm0  THM0  TBM0  VDD VSS th_buffer
xbm1  THM1  TBM1  VDD VSS th_buffer
xbm2  THM2  TBM2  VDD VSS th_buffer
xbm3  THM3  TBM3  VDD VSS th_buffer
xbm4  THM4  TBM4  VDD VSS th_buffer
xbm5  THM5  TBM5  VDD VSS th_buffer
xbm6  THM6  TBM6  VDD VSS th_buffer
xbm7  THM7  TBM7  VDD VSS th_buffer
xbm8  THM8  TBM8  VDD VSS th_buffer
xbm9  THM9  TBM9  VDD VSS th_buffer
xbm10 THM10 TBM10 VDD VSS th_buffer
xbm11 THM11 TBM11 VDD VSS th_buffer
xbm12 THM12 TBM12 VDD VSS th_buffer
xbm13 THM13 TBM13 VDD VSS th_buffer
xbm14 THM14 TBM14 VDD VSS th_buffer
xbm15 THM15 TBM15 VDD VSS th_buffer
xbm16 THM16 TBM16 VDD VSS th_buffer
xbm17 THM17 TBM17 VDD VSS th_buffer
xbm18 THM18 TBM18 VDD VSS th_buffer
xbm19 THM19 TBM19 VDD VSS th_buffer
xbm20 THM20 TBM20 VDD VSS th_buffer
xbm21 THM21 TBM21 VDD VSS th_buffer
xbm22 THM22 TBM22 VDD VSS th_buffer
xbm23 THM23 TBM23 VDD VSS th_buffer
xbm24 THM24 TBM24 VDD VSS th_buffer
xbm25 THM25 TBM25 VDD VSS th_buffer
xbm26 THM26 TBM26 VDD VSS th_buffer
xbm27 THM27 TBM27 VDD VSS th_buffer
xbm28 THM28 TBM28 VDD VSS th_buffer
xbm29 THM29 TBM29 VDD VSS th_buffer
xbm30 THM30 TBM30 VDD VSS th_buffer
xbm31 THM31 TBM31 VDD VSS th_buffer
xbm32 THM32 TBM32 VDD VSS th_buffer
xbm33 THM33 TBM33 VDD VSS th_buffer
xbm34 THM34 TBM34 VDD VSS th_buffer
xbm35 THM35 TBM35 VDD VSS th_buffer
xbm36 THM36 TBM36 VDD VSS th_buffer
xbm37 THM37 TBM37 VDD VSS th_buffer
xbm38 THM38 TBM38 VDD VSS th_buffer
xbm39 THM39 TBM39 VDD VSS th_buffer
xbm40 THM40 TBM40 VDD VSS th_buffer
xbm41 THM41 TBM41 VDD VSS th_buffer
xbm42 THM42 TBM42 VDD VSS th_buffer
xbm43 THM43 TBM43 VDD VSS th_buffer
xbm44 THM44 TBM44 VDD VSS th_buffer
xbm45 THM45 TBM45 VDD VSS th_buffer
xbm46 THM46 TBM46 VDD VSS th_buffer
xbm47 THM47 TBM47 VDD VSS th_buffer
xbm48 THM48 TBM48 VDD VSS th_buffer
xbm49 THM49 TBM49 VDD VSS th_buffer
xbm50 THM50 TBM50 VDD VSS th_buffer
xbm51 THM51 TBM51 VDD VSS th_buffer
xbm52 THM52 TBM52 VDD VSS th_buffer
xbm53 THM53 TBM53 VDD VSS th_buffer
xbm54 THM54 TBM54 VDD VSS th_buffer
xbm55 THM55 TBM55 VDD VSS th_buffer
xbm56 THM56 TBM56 VDD VSS th_buffer
xbm57 THM57 TBM57 VDD VSS th_buffer
xbm58 THM58 TBM58 VDD VSS th_buffer
xbm59 THM59 TBM59 VDD VSS th_buffer
xbm60 THM60 TBM60 VDD VSS th_buffer
xbm61 THM61 TBM61 VDD VSS th_buffer
xbm62 THM62 TBM62 VDD VSS th_buffer
xbl0  THL0  TBL0  VDD VSS th_buffer
xbl1  THL1  TBL1  VDD VSS th_buffer
xbl2  THL2  TBL2  VDD VSS th_buffer
xbl3  THL3  TBL3  VDD VSS th_buffer
xbl4  THL4  TBL4  VDD VSS th_buffer
xbl5  THL5  TBL5  VDD VSS th_buffer
xbl6  THL6  TBL6  VDD VSS th_buffer
xbl7  THL7  TBL7  VDD VSS th_buffer
xbl8  THL8  TBL8  VDD VSS th_buffer
xbl9  THL9  TBL9  VDD VSS th_buffer
xbl10 THL10 TBL10 VDD VSS th_buffer
xbl11 THL11 TBL11 VDD VSS th_buffer
xbl12 THL12 TBL12 VDD VSS th_buffer
xbl13 THL13 TBL13 VDD VSS th_buffer
xbl14 THL14 TBL14 VDD VSS th_buffer
xbl15 THL15 TBL15 VDD VSS th_buffer
xbl16 THL16 TBL16 VDD VSS th_buffer
xbl17 THL17 TBL17 VDD VSS th_buffer
xbl18 THL18 TBL18 VDD VSS th_buffer
xbl19 THL19 TBL19 VDD VSS th_buffer
xbl20 THL20 TBL20 VDD VSS th_buffer
xbl21 THL21 TBL21 VDD VSS th_buffer
xbl22 THL22 TBL22 VDD VSS th_buffer
xbl23 THL23 TBL23 VDD VSS th_buffer
xbl24 THL24 TBL24 VDD VSS th_buffer
xbl25 THL25 TBL25 VDD VSS th_buffer
xbl26 THL26 TBL26 VDD VSS th_buffer
xbl27 THL27 TBL27 VDD VSS th_buffer
xbl28 THL28 TBL28 VDD VSS th_buffer
xbl29 THL29 TBL29 VDD VSS th_buffer
xbl30 THL30 TBL30 VDD VSS th_buffer
xbl31 THL31 TBL31 VDD VSS th_buffer
xbl32 THL32 TBL32 VDD VSS th_buffer
xbl33 THL33 TBL33 VDD VSS th_buffer
xbl34 THL34 TBL34 VDD VSS th_buffer
xbl35 THL35 TBL35 VDD VSS th_buffer
xbl36 THL36 TBL36 VDD VSS th_buffer
xbl37 THL37 TBL37 VDD VSS th_buffer
xbl38 THL38 TBL38 VDD VSS th_buffer
xbl39 THL39 TBL39 VDD VSS th_buffer
xbl40 THL40 TBL40 VDD VSS th_buffer
xbl41 THL41 TBL41 VDD VSS th_buffer
xbl42 THL42 TBL42 VDD VSS th_buffer
xbl43 THL43 TBL43 VDD VSS th_buffer
xbl44 THL44 TBL44 VDD VSS th_buffer
xbl45 THL45 TBL45 VDD VSS th_buffer
xbl46 THL46 TBL46 VDD VSS th_buffer
xbl47 THL47 TBL47 VDD VSS th_buffer
xbl48 THL48 TBL48 VDD VSS th_buffer
xbl49 THL49 TBL49 VDD VSS th_buffer
xbl50 THL50 TBL50 VDD VSS th_buffer
xbl51 THL51 TBL51 VDD VSS th_buffer
xbl52 THL52 TBL52 VDD VSS th_buffer
xbl53 THL53 TBL53 VDD VSS th_buffer
xbl54 THL54 TBL54 VDD VSS th_buffer
xbl55 THL55 TBL55 VDD VSS th_buffer
xbl56 THL56 TBL56 VDD VSS th_buffer
xbl57 THL57 TBL57 VDD VSS th_buffer
xbl58 THL58 TBL58 VDD VSS th_buffer
xbl59 THL59 TBL59 VDD VSS th_buffer
xbl60 THL60 TBL60 VDD VSS th_buffer
xbl61 THL61 TBL61 VDD VSS th_buffer
xbl62 THL62 TBL62 VDD VSS th_buffer

* P side
xmsbp VDD VSS TOPP SUMP OUTP VREFP VCM VCMI THM0 THM1 THM2 THM3 THM4 THM5 THM6 THM7 THM8 THM9 THM10 THM11 THM12 THM13 THM14 THM15 THM16 THM17 THM18 THM19 THM20 THM21 THM22 THM23 THM24 THM25 THM26 THM27 THM28 THM29 THM30 THM31 THM32 THM33 THM34 THM35 THM36 THM37 THM38 THM39 THM40 THM41 THM42 THM43 THM44 THM45 THM46 THM47 THM48 THM49 THM50 THM51 THM52 THM53 THM54 THM55 THM56 THM57 THM58 THM59 THM60 THM61 THM62 TBM0 TBM1 TBM2 TBM3 TBM4 TBM5 TBM6 TBM7 TBM8 TBM9 TBM10 TBM11 TBM12 TBM13 TBM14 TBM15 TBM16 TBM17 TBM18 TBM19 TBM20 TBM21 TBM22 TBM23 TBM24 TBM25 TBM26 TBM27 TBM28 TBM29 TBM30 TBM31 TBM32 TBM33 TBM34 TBM35 TBM36 TBM37 TBM38 TBM39 TBM40 TBM41 TBM42 TBM43 TBM44 TBM45 TBM46 TBM47 TBM48 TBM49 TBM50 TBM51 TBM52 TBM53 TBM54 TBM55 TBM56 TBM57 TBM58 TBM59 TBM60 TBM61 TBM62 SEL_P PH1 PH2 PH1D PH1DB PH2D PH2DB msb_array
xlsbp VDD VSS TOPP OUTP VREFP VCM VCMI THL0 THL1 THL2 THL3 THL4 THL5 THL6 THL7 THL8 THL9 THL10 THL11 THL12 THL13 THL14 THL15 THL16 THL17 THL18 THL19 THL20 THL21 THL22 THL23 THL24 THL25 THL26 THL27 THL28 THL29 THL30 THL31 THL32 THL33 THL34 THL35 THL36 THL37 THL38 THL39 THL40 THL41 THL42 THL43 THL44 THL45 THL46 THL47 THL48 THL49 THL50 THL51 THL52 THL53 THL54 THL55 THL56 THL57 THL58 THL59 THL60 THL61 THL62 TBL0 TBL1 TBL2 TBL3 TBL4 TBL5 TBL6 TBL7 TBL8 TBL9 TBL10 TBL11 TBL12 TBL13 TBL14 TBL15 TBL16 TBL17 TBL18 TBL19 TBL20 TBL21 TBL22 TBL23 TBL24 TBL25 TBL26 TBL27 TBL28 TBL29 TBL30 TBL31 TBL32 TBL33 TBL34 TBL35 TBL36 TBL37 TBL38 TBL39 TBL40 TBL41 TBL42 TBL43 TBL44 TBL45 TBL46 TBL47 TBL48 TBL49 TBL50 TBL51 TBL52 TBL53 TBL54 TBL55 TBL56 TBL57 TBL58 TBL59 TBL60 TBL61 TBL62 SEL_P PH1 PH1D PH1DB PH2D PH2DB lsb_array

* N side
xmsbn VDD VSS TOPN SUMN OUTN VREFN VCM VCMI THM0 THM1 THM2 THM3 THM4 THM5 THM6 THM7 THM8 THM9 THM10 THM11 THM12 THM13 THM14 THM15 THM16 THM17 THM18 THM19 THM20 THM21 THM22 THM23 THM24 THM25 THM26 THM27 THM28 THM29 THM30 THM31 THM32 THM33 THM34 THM35 THM36 THM37 THM38 THM39 THM40 THM41 THM42 THM43 THM44 THM45 THM46 THM47 THM48 THM49 THM50 THM51 THM52 THM53 THM54 THM55 THM56 THM57 THM58 THM59 THM60 THM61 THM62 TBM0 TBM1 TBM2 TBM3 TBM4 TBM5 TBM6 TBM7 TBM8 TBM9 TBM10 TBM11 TBM12 TBM13 TBM14 TBM15 TBM16 TBM17 TBM18 TBM19 TBM20 TBM21 TBM22 TBM23 TBM24 TBM25 TBM26 TBM27 TBM28 TBM29 TBM30 TBM31 TBM32 TBM33 TBM34 TBM35 TBM36 TBM37 TBM38 TBM39 TBM40 TBM41 TBM42 TBM43 TBM44 TBM45 TBM46 TBM47 TBM48 TBM49 TBM50 TBM51 TBM52 TBM53 TBM54 TBM55 TBM56 TBM57 TBM58 TBM59 TBM60 TBM61 TBM62 SEL_N PH1 PH2 PH1D PH1DB PH2D PH2DB msb_array
xlsbn VDD VSS TOPN OUTN VREFN VCM VCMI THL0 THL1 THL2 THL3 THL4 THL5 THL6 THL7 THL8 THL9 THL10 THL11 THL12 THL13 THL14 THL15 THL16 THL17 THL18 THL19 THL20 THL21 THL22 THL23 THL24 THL25 THL26 THL27 THL28 THL29 THL30 THL31 THL32 THL33 THL34 THL35 THL36 THL37 THL38 THL39 THL40 THL41 THL42 THL43 THL44 THL45 THL46 THL47 THL48 THL49 THL50 THL51 THL52 THL53 THL54 THL55 THL56 THL57 THL58 THL59 THL60 THL61 THL62 TBL0 TBL1 TBL2 TBL3 TBL4 TBL5 TBL6 TBL7 TBL8 TBL9 TBL10 TBL11 TBL12 TBL13 TBL14 TBL15 TBL16 TBL17 TBL18 TBL19 TBL20 TBL21 TBL22 TBL23 TBL24 TBL25 TBL26 TBL27 TBL28 TBL29 TBL30 TBL31 TBL32 TBL33 TBL34 TBL35 TBL36 TBL37 TBL38 TBL39 TBL40 TBL41 TBL42 TBL43 TBL44 TBL45 TBL46 TBL47 TBL48 TBL49 TBL50 TBL51 TBL52 TBL53 TBL54 TBL55 TBL56 TBL57 TBL58 TBL59 TBL60 TBL61 TBL62 SEL_N PH1 PH1D PH1DB PH2D PH2DB lsb_array

* estimated wire loads
* Unit phase lines run across all four sub-arrays, about 1.5 mm each.
cw_ph2d  PH2D  VSS 150f
cw_ph2db PH2DB VSS 150f
* Line-gate, top-plate and reset phases, summing nodes and outputs.
cw_ph1d  PH1D  VSS 40f
cw_ph1db PH1DB VSS 40f
cw_ph1   PH1   VSS 60f
cw_ph2   PH2   VSS 60f
cw_sump  SUMP  VSS 10f
cw_sumn  SUMN  VSS 10f
cw_outp  OUTP  VSS 40f
cw_outn  OUTN  VSS 40f
