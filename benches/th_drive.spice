* ------------------------------------------------------------------------------
* th_drive.spice  -  deck-driven thermometer lines, DWA off
* ------------------------------------------------------------------------------
* MCODE and LCODE carry the sub-codes as 10 mV a unit. Each line switches
* through 10 kohm into 100 fF, which gives a 1 ns edge like a logic output.
* The codes reach the line sources through 1 kohm and 1 pF (1 ns). Read
* straight from a voltage source, the sources took KLU about five times the
* Newton iterations of the default solver at every time point.
* code_latch hands the deck's codes on at the rise of CLKL, as the logic
* does, so a deck may change them at any time in phi1.

.subckt th_drive MCODE LCODE THM0 THM1 THM2 THM3 THM4 THM5 THM6 THM7 THM8 THM9 THM10 THM11 THM12 THM13 THM14 THM15 THM16 THM17 THM18 THM19 THM20 THM21 THM22 THM23 THM24 THM25 THM26 THM27 THM28 THM29 THM30 THM31 THM32 THM33 THM34 THM35 THM36 THM37 THM38 THM39 THM40 THM41 THM42 THM43 THM44 THM45 THM46 THM47 THM48 THM49 THM50 THM51 THM52 THM53 THM54 THM55 THM56 THM57 THM58 THM59 THM60 THM61 THM62 THL0 THL1 THL2 THL3 THL4 THL5 THL6 THL7 THL8 THL9 THL10 THL11 THL12 THL13 THL14 THL15 THL16 THL17 THL18 THL19 THL20 THL21 THL22 THL23 THL24 THL25 THL26 THL27 THL28 THL29 THL30 THL31 THL32 THL33 THL34 THL35 THL36 THL37 THL38 THL39 THL40 THL41 THL42 THL43 THL44 THL45 THL46 THL47 THL48 THL49 THL50 THL51 THL52 THL53 THL54 THL55 THL56 THL57 THL58 THL59 THL60 THL61 THL62

* input filter
rmin MCODE MIN 1k
cmin MIN 0 1p
rlin LCODE LIN 1k
clin LIN 0 1p

* MSB lines
bm0  SM0  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.005) / 1m))
rm0  SM0  THM0  10k
cm0  THM0  0 100f
bm1  SM1  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.015) / 1m))
rm1  SM1  THM1  10k
cm1  THM1  0 100f
bm2  SM2  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.025) / 1m))
rm2  SM2  THM2  10k
cm2  THM2  0 100f
bm3  SM3  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.035) / 1m))
rm3  SM3  THM3  10k
cm3  THM3  0 100f
bm4  SM4  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.045) / 1m))
rm4  SM4  THM4  10k
cm4  THM4  0 100f
bm5  SM5  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.055) / 1m))
rm5  SM5  THM5  10k
cm5  THM5  0 100f
bm6  SM6  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.065) / 1m))
rm6  SM6  THM6  10k
cm6  THM6  0 100f
bm7  SM7  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.075) / 1m))
rm7  SM7  THM7  10k
cm7  THM7  0 100f
bm8  SM8  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.085) / 1m))
rm8  SM8  THM8  10k
cm8  THM8  0 100f
bm9  SM9  0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.095) / 1m))
rm9  SM9  THM9  10k
cm9  THM9  0 100f
bm10 SM10 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.105) / 1m))
rm10 SM10 THM10 10k
cm10 THM10 0 100f
bm11 SM11 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.115) / 1m))
rm11 SM11 THM11 10k
cm11 THM11 0 100f
bm12 SM12 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.125) / 1m))
rm12 SM12 THM12 10k
cm12 THM12 0 100f
bm13 SM13 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.135) / 1m))
rm13 SM13 THM13 10k
cm13 THM13 0 100f
bm14 SM14 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.145) / 1m))
rm14 SM14 THM14 10k
cm14 THM14 0 100f
bm15 SM15 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.155) / 1m))
rm15 SM15 THM15 10k
cm15 THM15 0 100f
bm16 SM16 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.165) / 1m))
rm16 SM16 THM16 10k
cm16 THM16 0 100f
bm17 SM17 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.175) / 1m))
rm17 SM17 THM17 10k
cm17 THM17 0 100f
bm18 SM18 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.185) / 1m))
rm18 SM18 THM18 10k
cm18 THM18 0 100f
bm19 SM19 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.195) / 1m))
rm19 SM19 THM19 10k
cm19 THM19 0 100f
bm20 SM20 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.205) / 1m))
rm20 SM20 THM20 10k
cm20 THM20 0 100f
bm21 SM21 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.215) / 1m))
rm21 SM21 THM21 10k
cm21 THM21 0 100f
bm22 SM22 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.225) / 1m))
rm22 SM22 THM22 10k
cm22 THM22 0 100f
bm23 SM23 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.235) / 1m))
rm23 SM23 THM23 10k
cm23 THM23 0 100f
bm24 SM24 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.245) / 1m))
rm24 SM24 THM24 10k
cm24 THM24 0 100f
bm25 SM25 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.255) / 1m))
rm25 SM25 THM25 10k
cm25 THM25 0 100f
bm26 SM26 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.265) / 1m))
rm26 SM26 THM26 10k
cm26 THM26 0 100f
bm27 SM27 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.275) / 1m))
rm27 SM27 THM27 10k
cm27 THM27 0 100f
bm28 SM28 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.285) / 1m))
rm28 SM28 THM28 10k
cm28 THM28 0 100f
bm29 SM29 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.295) / 1m))
rm29 SM29 THM29 10k
cm29 THM29 0 100f
bm30 SM30 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.305) / 1m))
rm30 SM30 THM30 10k
cm30 THM30 0 100f
bm31 SM31 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.315) / 1m))
rm31 SM31 THM31 10k
cm31 THM31 0 100f
bm32 SM32 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.325) / 1m))
rm32 SM32 THM32 10k
cm32 THM32 0 100f
bm33 SM33 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.335) / 1m))
rm33 SM33 THM33 10k
cm33 THM33 0 100f
bm34 SM34 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.345) / 1m))
rm34 SM34 THM34 10k
cm34 THM34 0 100f
bm35 SM35 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.355) / 1m))
rm35 SM35 THM35 10k
cm35 THM35 0 100f
bm36 SM36 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.365) / 1m))
rm36 SM36 THM36 10k
cm36 THM36 0 100f
bm37 SM37 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.375) / 1m))
rm37 SM37 THM37 10k
cm37 THM37 0 100f
bm38 SM38 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.385) / 1m))
rm38 SM38 THM38 10k
cm38 THM38 0 100f
bm39 SM39 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.395) / 1m))
rm39 SM39 THM39 10k
cm39 THM39 0 100f
bm40 SM40 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.405) / 1m))
rm40 SM40 THM40 10k
cm40 THM40 0 100f
bm41 SM41 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.415) / 1m))
rm41 SM41 THM41 10k
cm41 THM41 0 100f
bm42 SM42 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.425) / 1m))
rm42 SM42 THM42 10k
cm42 THM42 0 100f
bm43 SM43 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.435) / 1m))
rm43 SM43 THM43 10k
cm43 THM43 0 100f
bm44 SM44 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.445) / 1m))
rm44 SM44 THM44 10k
cm44 THM44 0 100f
bm45 SM45 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.455) / 1m))
rm45 SM45 THM45 10k
cm45 THM45 0 100f
bm46 SM46 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.465) / 1m))
rm46 SM46 THM46 10k
cm46 THM46 0 100f
bm47 SM47 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.475) / 1m))
rm47 SM47 THM47 10k
cm47 THM47 0 100f
bm48 SM48 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.485) / 1m))
rm48 SM48 THM48 10k
cm48 THM48 0 100f
bm49 SM49 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.495) / 1m))
rm49 SM49 THM49 10k
cm49 THM49 0 100f
bm50 SM50 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.505) / 1m))
rm50 SM50 THM50 10k
cm50 THM50 0 100f
bm51 SM51 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.515) / 1m))
rm51 SM51 THM51 10k
cm51 THM51 0 100f
bm52 SM52 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.525) / 1m))
rm52 SM52 THM52 10k
cm52 THM52 0 100f
bm53 SM53 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.535) / 1m))
rm53 SM53 THM53 10k
cm53 THM53 0 100f
bm54 SM54 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.545) / 1m))
rm54 SM54 THM54 10k
cm54 THM54 0 100f
bm55 SM55 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.555) / 1m))
rm55 SM55 THM55 10k
cm55 THM55 0 100f
bm56 SM56 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.565) / 1m))
rm56 SM56 THM56 10k
cm56 THM56 0 100f
bm57 SM57 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.575) / 1m))
rm57 SM57 THM57 10k
cm57 THM57 0 100f
bm58 SM58 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.585) / 1m))
rm58 SM58 THM58 10k
cm58 THM58 0 100f
bm59 SM59 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.595) / 1m))
rm59 SM59 THM59 10k
cm59 THM59 0 100f
bm60 SM60 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.605) / 1m))
rm60 SM60 THM60 10k
cm60 THM60 0 100f
bm61 SM61 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.615) / 1m))
rm61 SM61 THM61 10k
cm61 THM61 0 100f
bm62 SM62 0 v = {vdd} * (0.5 + 0.5 * tanh((v(MIN) - 0.625) / 1m))
rm62 SM62 THM62 10k
cm62 THM62 0 100f

* LSB lines
bl0  SL0  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.005) / 1m))
rl0  SL0  THL0  10k
cl0  THL0  0 100f
bl1  SL1  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.015) / 1m))
rl1  SL1  THL1  10k
cl1  THL1  0 100f
bl2  SL2  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.025) / 1m))
rl2  SL2  THL2  10k
cl2  THL2  0 100f
bl3  SL3  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.035) / 1m))
rl3  SL3  THL3  10k
cl3  THL3  0 100f
bl4  SL4  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.045) / 1m))
rl4  SL4  THL4  10k
cl4  THL4  0 100f
bl5  SL5  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.055) / 1m))
rl5  SL5  THL5  10k
cl5  THL5  0 100f
bl6  SL6  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.065) / 1m))
rl6  SL6  THL6  10k
cl6  THL6  0 100f
bl7  SL7  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.075) / 1m))
rl7  SL7  THL7  10k
cl7  THL7  0 100f
bl8  SL8  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.085) / 1m))
rl8  SL8  THL8  10k
cl8  THL8  0 100f
bl9  SL9  0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.095) / 1m))
rl9  SL9  THL9  10k
cl9  THL9  0 100f
bl10 SL10 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.105) / 1m))
rl10 SL10 THL10 10k
cl10 THL10 0 100f
bl11 SL11 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.115) / 1m))
rl11 SL11 THL11 10k
cl11 THL11 0 100f
bl12 SL12 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.125) / 1m))
rl12 SL12 THL12 10k
cl12 THL12 0 100f
bl13 SL13 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.135) / 1m))
rl13 SL13 THL13 10k
cl13 THL13 0 100f
bl14 SL14 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.145) / 1m))
rl14 SL14 THL14 10k
cl14 THL14 0 100f
bl15 SL15 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.155) / 1m))
rl15 SL15 THL15 10k
cl15 THL15 0 100f
bl16 SL16 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.165) / 1m))
rl16 SL16 THL16 10k
cl16 THL16 0 100f
bl17 SL17 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.175) / 1m))
rl17 SL17 THL17 10k
cl17 THL17 0 100f
bl18 SL18 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.185) / 1m))
rl18 SL18 THL18 10k
cl18 THL18 0 100f
bl19 SL19 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.195) / 1m))
rl19 SL19 THL19 10k
cl19 THL19 0 100f
bl20 SL20 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.205) / 1m))
rl20 SL20 THL20 10k
cl20 THL20 0 100f
bl21 SL21 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.215) / 1m))
rl21 SL21 THL21 10k
cl21 THL21 0 100f
bl22 SL22 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.225) / 1m))
rl22 SL22 THL22 10k
cl22 THL22 0 100f
bl23 SL23 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.235) / 1m))
rl23 SL23 THL23 10k
cl23 THL23 0 100f
bl24 SL24 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.245) / 1m))
rl24 SL24 THL24 10k
cl24 THL24 0 100f
bl25 SL25 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.255) / 1m))
rl25 SL25 THL25 10k
cl25 THL25 0 100f
bl26 SL26 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.265) / 1m))
rl26 SL26 THL26 10k
cl26 THL26 0 100f
bl27 SL27 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.275) / 1m))
rl27 SL27 THL27 10k
cl27 THL27 0 100f
bl28 SL28 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.285) / 1m))
rl28 SL28 THL28 10k
cl28 THL28 0 100f
bl29 SL29 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.295) / 1m))
rl29 SL29 THL29 10k
cl29 THL29 0 100f
bl30 SL30 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.305) / 1m))
rl30 SL30 THL30 10k
cl30 THL30 0 100f
bl31 SL31 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.315) / 1m))
rl31 SL31 THL31 10k
cl31 THL31 0 100f
bl32 SL32 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.325) / 1m))
rl32 SL32 THL32 10k
cl32 THL32 0 100f
bl33 SL33 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.335) / 1m))
rl33 SL33 THL33 10k
cl33 THL33 0 100f
bl34 SL34 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.345) / 1m))
rl34 SL34 THL34 10k
cl34 THL34 0 100f
bl35 SL35 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.355) / 1m))
rl35 SL35 THL35 10k
cl35 THL35 0 100f
bl36 SL36 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.365) / 1m))
rl36 SL36 THL36 10k
cl36 THL36 0 100f
bl37 SL37 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.375) / 1m))
rl37 SL37 THL37 10k
cl37 THL37 0 100f
bl38 SL38 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.385) / 1m))
rl38 SL38 THL38 10k
cl38 THL38 0 100f
bl39 SL39 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.395) / 1m))
rl39 SL39 THL39 10k
cl39 THL39 0 100f
bl40 SL40 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.405) / 1m))
rl40 SL40 THL40 10k
cl40 THL40 0 100f
bl41 SL41 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.415) / 1m))
rl41 SL41 THL41 10k
cl41 THL41 0 100f
bl42 SL42 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.425) / 1m))
rl42 SL42 THL42 10k
cl42 THL42 0 100f
bl43 SL43 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.435) / 1m))
rl43 SL43 THL43 10k
cl43 THL43 0 100f
bl44 SL44 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.445) / 1m))
rl44 SL44 THL44 10k
cl44 THL44 0 100f
bl45 SL45 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.455) / 1m))
rl45 SL45 THL45 10k
cl45 THL45 0 100f
bl46 SL46 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.465) / 1m))
rl46 SL46 THL46 10k
cl46 THL46 0 100f
bl47 SL47 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.475) / 1m))
rl47 SL47 THL47 10k
cl47 THL47 0 100f
bl48 SL48 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.485) / 1m))
rl48 SL48 THL48 10k
cl48 THL48 0 100f
bl49 SL49 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.495) / 1m))
rl49 SL49 THL49 10k
cl49 THL49 0 100f
bl50 SL50 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.505) / 1m))
rl50 SL50 THL50 10k
cl50 THL50 0 100f
bl51 SL51 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.515) / 1m))
rl51 SL51 THL51 10k
cl51 THL51 0 100f
bl52 SL52 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.525) / 1m))
rl52 SL52 THL52 10k
cl52 THL52 0 100f
bl53 SL53 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.535) / 1m))
rl53 SL53 THL53 10k
cl53 THL53 0 100f
bl54 SL54 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.545) / 1m))
rl54 SL54 THL54 10k
cl54 THL54 0 100f
bl55 SL55 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.555) / 1m))
rl55 SL55 THL55 10k
cl55 THL55 0 100f
bl56 SL56 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.565) / 1m))
rl56 SL56 THL56 10k
cl56 THL56 0 100f
bl57 SL57 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.575) / 1m))
rl57 SL57 THL57 10k
cl57 THL57 0 100f
bl58 SL58 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.585) / 1m))
rl58 SL58 THL58 10k
cl58 THL58 0 100f
bl59 SL59 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.595) / 1m))
rl59 SL59 THL59 10k
cl59 THL59 0 100f
bl60 SL60 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.605) / 1m))
rl60 SL60 THL60 10k
cl60 THL60 0 100f
bl61 SL61 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.615) / 1m))
rl61 SL61 THL61 10k
cl61 THL61 0 100f
bl62 SL62 0 v = {vdd} * (0.5 + 0.5 * tanh((v(LIN) - 0.625) / 1m))
rl62 SL62 THL62 10k
cl62 THL62 0 100f

.ends th_drive

* code latch
* Master and slave sample-and-holds. The master follows the codes while CLKL
* is low, and the slave takes the master's value through a buffer while it
* is high.

.subckt code_latch CLKL MCODE LCODE MHELD LHELD
.model follow_low  sw vt={-vdd / 2} vh=0 ron=1k roff=1e15
.model follow_high sw vt={vdd / 2}  vh=0 ron=1k roff=1e15

* master
sm_m MCODE MM 0 CLKL follow_low
sm_l LCODE ML 0 CLKL follow_low
cm_m MM 0 1p
cm_l ML 0 1p

* slave
bb_m MB 0 v = v(MM)
bb_l LB 0 v = v(ML)
ss_m MB MHELD CLKL 0 follow_high
ss_l LB LHELD CLKL 0 follow_high
cs_m MHELD 0 1p
cs_l LHELD 0 1p
.ends code_latch
