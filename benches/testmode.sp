* testmode: element errors read through the test mode
* ------------------------------------------------------------------------------
* testmode.sp  -  test-mode readout of every MSB unit on both sides
* ------------------------------------------------------------------------------
* The logic runs in Icarus through d_cosim with test mode on, so the readout
* goes through its own unit decode, side select and RAZ. Eight named units
* carry +0.5 % or -0.5 % set here alone. One capture a cycle: the baseline,
* p0 to p62, n0 to n62 and the baseline again, from cycle 6. UNITV marks
* the unit that the array samples in each cycle, 1 mV a step (side x 64 +
* unit + 1). testmode_post.py writes the capture file and extracts the errors.
* Schematic transistors.

.include benches/fixture.spice

* clock, 2 MS/s with 2 ns edges: phi1 in the first half of each cycle, phi2
* ending just after k x 500 ns
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 248n 500n)
.include build/logic/dac_logic_cosim.spice

* reset, modes and unit select
vdl    vddl  0 {vdd}
vrst   rst_src 0 pwl(0 0 600n 0 602n {vdd})
rrst   rst_src rst_n 1k
vstby  stby  0 0
vtest  test_en 0 {vdd}
vdwa   dwa_en  0 0
vside  test_side 0 pwl(0 {vdd * 0} 34100n {vdd * 0} 34101n {vdd * 1} 65600n {vdd * 1} 65601n {vdd * 0})
vtu0   tu0 0 pwl(0 {vdd * 1} 2600n {vdd * 1} 2601n {vdd * 0} 3100n {vdd * 0} 3101n {vdd * 1} 3600n {vdd * 1} 3601n {vdd * 0} 4100n {vdd * 0} 4101n {vdd * 1} 4600n {vdd * 1} 4601n {vdd * 0} 5100n {vdd * 0} 5101n {vdd * 1} 5600n {vdd * 1} 5601n {vdd * 0} 6100n {vdd * 0} 6101n {vdd * 1} 6600n {vdd * 1} 6601n {vdd * 0} 7100n {vdd * 0} 7101n {vdd * 1} 7600n {vdd * 1} 7601n {vdd * 0} 8100n {vdd * 0} 8101n {vdd * 1} 8600n {vdd * 1} 8601n {vdd * 0} 9100n {vdd * 0} 9101n {vdd * 1} 9600n {vdd * 1} 9601n {vdd * 0} 10100n {vdd * 0} 10101n {vdd * 1} 10600n {vdd * 1} 10601n {vdd * 0} 11100n {vdd * 0} 11101n {vdd * 1} 11600n {vdd * 1} 11601n {vdd * 0} 12100n {vdd * 0} 12101n {vdd * 1} 12600n {vdd * 1} 12601n {vdd * 0} 13100n {vdd * 0} 13101n {vdd * 1} 13600n {vdd * 1} 13601n {vdd * 0} 14100n {vdd * 0} 14101n {vdd * 1} 14600n {vdd * 1} 14601n {vdd * 0} 15100n {vdd * 0} 15101n {vdd * 1} 15600n {vdd * 1} 15601n {vdd * 0} 16100n {vdd * 0} 16101n {vdd * 1} 16600n {vdd * 1} 16601n {vdd * 0} 17100n {vdd * 0} 17101n {vdd * 1} 17600n {vdd * 1} 17601n {vdd * 0} 18100n {vdd * 0} 18101n {vdd * 1} 18600n {vdd * 1} 18601n {vdd * 0} 19100n {vdd * 0} 19101n {vdd * 1} 19600n {vdd * 1} 19601n {vdd * 0} 20100n {vdd * 0} 20101n {vdd * 1} 20600n {vdd * 1} 20601n {vdd * 0} 21100n {vdd * 0} 21101n {vdd * 1} 21600n {vdd * 1} 21601n {vdd * 0} 22100n {vdd * 0} 22101n {vdd * 1} 22600n {vdd * 1} 22601n {vdd * 0} 23100n {vdd * 0} 23101n {vdd * 1} 23600n {vdd * 1} 23601n {vdd * 0} 24100n {vdd * 0} 24101n {vdd * 1} 24600n {vdd * 1} 24601n {vdd * 0} 25100n {vdd * 0} 25101n {vdd * 1} 25600n {vdd * 1} 25601n {vdd * 0} 26100n {vdd * 0} 26101n {vdd * 1} 26600n {vdd * 1} 26601n {vdd * 0} 27100n {vdd * 0} 27101n {vdd * 1} 27600n {vdd * 1} 27601n {vdd * 0} 28100n {vdd * 0} 28101n {vdd * 1} 28600n {vdd * 1} 28601n {vdd * 0} 29100n {vdd * 0} 29101n {vdd * 1} 29600n {vdd * 1} 29601n {vdd * 0} 30100n {vdd * 0} 30101n {vdd * 1} 30600n {vdd * 1} 30601n {vdd * 0} 31100n {vdd * 0} 31101n {vdd * 1} 31600n {vdd * 1} 31601n {vdd * 0} 32100n {vdd * 0} 32101n {vdd * 1} 32600n {vdd * 1} 32601n {vdd * 0} 33100n {vdd * 0} 33101n {vdd * 1} 33600n {vdd * 1} 33601n {vdd * 0} 34600n {vdd * 0} 34601n {vdd * 1} 35100n {vdd * 1} 35101n {vdd * 0} 35600n {vdd * 0} 35601n {vdd * 1} 36100n {vdd * 1} 36101n {vdd * 0} 36600n {vdd * 0} 36601n {vdd * 1} 37100n {vdd * 1} 37101n {vdd * 0} 37600n {vdd * 0} 37601n {vdd * 1} 38100n {vdd * 1} 38101n {vdd * 0} 38600n {vdd * 0} 38601n {vdd * 1} 39100n {vdd * 1} 39101n {vdd * 0} 39600n {vdd * 0} 39601n {vdd * 1} 40100n {vdd * 1} 40101n {vdd * 0} 40600n {vdd * 0} 40601n {vdd * 1} 41100n {vdd * 1} 41101n {vdd * 0} 41600n {vdd * 0} 41601n {vdd * 1} 42100n {vdd * 1} 42101n {vdd * 0} 42600n {vdd * 0} 42601n {vdd * 1} 43100n {vdd * 1} 43101n {vdd * 0} 43600n {vdd * 0} 43601n {vdd * 1} 44100n {vdd * 1} 44101n {vdd * 0} 44600n {vdd * 0} 44601n {vdd * 1} 45100n {vdd * 1} 45101n {vdd * 0} 45600n {vdd * 0} 45601n {vdd * 1} 46100n {vdd * 1} 46101n {vdd * 0} 46600n {vdd * 0} 46601n {vdd * 1} 47100n {vdd * 1} 47101n {vdd * 0} 47600n {vdd * 0} 47601n {vdd * 1} 48100n {vdd * 1} 48101n {vdd * 0} 48600n {vdd * 0} 48601n {vdd * 1} 49100n {vdd * 1} 49101n {vdd * 0} 49600n {vdd * 0} 49601n {vdd * 1} 50100n {vdd * 1} 50101n {vdd * 0} 50600n {vdd * 0} 50601n {vdd * 1} 51100n {vdd * 1} 51101n {vdd * 0} 51600n {vdd * 0} 51601n {vdd * 1} 52100n {vdd * 1} 52101n {vdd * 0} 52600n {vdd * 0} 52601n {vdd * 1} 53100n {vdd * 1} 53101n {vdd * 0} 53600n {vdd * 0} 53601n {vdd * 1} 54100n {vdd * 1} 54101n {vdd * 0} 54600n {vdd * 0} 54601n {vdd * 1} 55100n {vdd * 1} 55101n {vdd * 0} 55600n {vdd * 0} 55601n {vdd * 1} 56100n {vdd * 1} 56101n {vdd * 0} 56600n {vdd * 0} 56601n {vdd * 1} 57100n {vdd * 1} 57101n {vdd * 0} 57600n {vdd * 0} 57601n {vdd * 1} 58100n {vdd * 1} 58101n {vdd * 0} 58600n {vdd * 0} 58601n {vdd * 1} 59100n {vdd * 1} 59101n {vdd * 0} 59600n {vdd * 0} 59601n {vdd * 1} 60100n {vdd * 1} 60101n {vdd * 0} 60600n {vdd * 0} 60601n {vdd * 1} 61100n {vdd * 1} 61101n {vdd * 0} 61600n {vdd * 0} 61601n {vdd * 1} 62100n {vdd * 1} 62101n {vdd * 0} 62600n {vdd * 0} 62601n {vdd * 1} 63100n {vdd * 1} 63101n {vdd * 0} 63600n {vdd * 0} 63601n {vdd * 1} 64100n {vdd * 1} 64101n {vdd * 0} 64600n {vdd * 0} 64601n {vdd * 1} 65100n {vdd * 1} 65101n {vdd * 0} 65600n {vdd * 0} 65601n {vdd * 1})
vtu1   tu1 0 pwl(0 {vdd * 1} 2600n {vdd * 1} 2601n {vdd * 0} 3600n {vdd * 0} 3601n {vdd * 1} 4600n {vdd * 1} 4601n {vdd * 0} 5600n {vdd * 0} 5601n {vdd * 1} 6600n {vdd * 1} 6601n {vdd * 0} 7600n {vdd * 0} 7601n {vdd * 1} 8600n {vdd * 1} 8601n {vdd * 0} 9600n {vdd * 0} 9601n {vdd * 1} 10600n {vdd * 1} 10601n {vdd * 0} 11600n {vdd * 0} 11601n {vdd * 1} 12600n {vdd * 1} 12601n {vdd * 0} 13600n {vdd * 0} 13601n {vdd * 1} 14600n {vdd * 1} 14601n {vdd * 0} 15600n {vdd * 0} 15601n {vdd * 1} 16600n {vdd * 1} 16601n {vdd * 0} 17600n {vdd * 0} 17601n {vdd * 1} 18600n {vdd * 1} 18601n {vdd * 0} 19600n {vdd * 0} 19601n {vdd * 1} 20600n {vdd * 1} 20601n {vdd * 0} 21600n {vdd * 0} 21601n {vdd * 1} 22600n {vdd * 1} 22601n {vdd * 0} 23600n {vdd * 0} 23601n {vdd * 1} 24600n {vdd * 1} 24601n {vdd * 0} 25600n {vdd * 0} 25601n {vdd * 1} 26600n {vdd * 1} 26601n {vdd * 0} 27600n {vdd * 0} 27601n {vdd * 1} 28600n {vdd * 1} 28601n {vdd * 0} 29600n {vdd * 0} 29601n {vdd * 1} 30600n {vdd * 1} 30601n {vdd * 0} 31600n {vdd * 0} 31601n {vdd * 1} 32600n {vdd * 1} 32601n {vdd * 0} 33600n {vdd * 0} 33601n {vdd * 1} 34100n {vdd * 1} 34101n {vdd * 0} 35100n {vdd * 0} 35101n {vdd * 1} 36100n {vdd * 1} 36101n {vdd * 0} 37100n {vdd * 0} 37101n {vdd * 1} 38100n {vdd * 1} 38101n {vdd * 0} 39100n {vdd * 0} 39101n {vdd * 1} 40100n {vdd * 1} 40101n {vdd * 0} 41100n {vdd * 0} 41101n {vdd * 1} 42100n {vdd * 1} 42101n {vdd * 0} 43100n {vdd * 0} 43101n {vdd * 1} 44100n {vdd * 1} 44101n {vdd * 0} 45100n {vdd * 0} 45101n {vdd * 1} 46100n {vdd * 1} 46101n {vdd * 0} 47100n {vdd * 0} 47101n {vdd * 1} 48100n {vdd * 1} 48101n {vdd * 0} 49100n {vdd * 0} 49101n {vdd * 1} 50100n {vdd * 1} 50101n {vdd * 0} 51100n {vdd * 0} 51101n {vdd * 1} 52100n {vdd * 1} 52101n {vdd * 0} 53100n {vdd * 0} 53101n {vdd * 1} 54100n {vdd * 1} 54101n {vdd * 0} 55100n {vdd * 0} 55101n {vdd * 1} 56100n {vdd * 1} 56101n {vdd * 0} 57100n {vdd * 0} 57101n {vdd * 1} 58100n {vdd * 1} 58101n {vdd * 0} 59100n {vdd * 0} 59101n {vdd * 1} 60100n {vdd * 1} 60101n {vdd * 0} 61100n {vdd * 0} 61101n {vdd * 1} 62100n {vdd * 1} 62101n {vdd * 0} 63100n {vdd * 0} 63101n {vdd * 1} 64100n {vdd * 1} 64101n {vdd * 0} 65100n {vdd * 0} 65101n {vdd * 1})
vtu2   tu2 0 pwl(0 {vdd * 1} 2600n {vdd * 1} 2601n {vdd * 0} 4600n {vdd * 0} 4601n {vdd * 1} 6600n {vdd * 1} 6601n {vdd * 0} 8600n {vdd * 0} 8601n {vdd * 1} 10600n {vdd * 1} 10601n {vdd * 0} 12600n {vdd * 0} 12601n {vdd * 1} 14600n {vdd * 1} 14601n {vdd * 0} 16600n {vdd * 0} 16601n {vdd * 1} 18600n {vdd * 1} 18601n {vdd * 0} 20600n {vdd * 0} 20601n {vdd * 1} 22600n {vdd * 1} 22601n {vdd * 0} 24600n {vdd * 0} 24601n {vdd * 1} 26600n {vdd * 1} 26601n {vdd * 0} 28600n {vdd * 0} 28601n {vdd * 1} 30600n {vdd * 1} 30601n {vdd * 0} 32600n {vdd * 0} 32601n {vdd * 1} 34100n {vdd * 1} 34101n {vdd * 0} 36100n {vdd * 0} 36101n {vdd * 1} 38100n {vdd * 1} 38101n {vdd * 0} 40100n {vdd * 0} 40101n {vdd * 1} 42100n {vdd * 1} 42101n {vdd * 0} 44100n {vdd * 0} 44101n {vdd * 1} 46100n {vdd * 1} 46101n {vdd * 0} 48100n {vdd * 0} 48101n {vdd * 1} 50100n {vdd * 1} 50101n {vdd * 0} 52100n {vdd * 0} 52101n {vdd * 1} 54100n {vdd * 1} 54101n {vdd * 0} 56100n {vdd * 0} 56101n {vdd * 1} 58100n {vdd * 1} 58101n {vdd * 0} 60100n {vdd * 0} 60101n {vdd * 1} 62100n {vdd * 1} 62101n {vdd * 0} 64100n {vdd * 0} 64101n {vdd * 1})
vtu3   tu3 0 pwl(0 {vdd * 1} 2600n {vdd * 1} 2601n {vdd * 0} 6600n {vdd * 0} 6601n {vdd * 1} 10600n {vdd * 1} 10601n {vdd * 0} 14600n {vdd * 0} 14601n {vdd * 1} 18600n {vdd * 1} 18601n {vdd * 0} 22600n {vdd * 0} 22601n {vdd * 1} 26600n {vdd * 1} 26601n {vdd * 0} 30600n {vdd * 0} 30601n {vdd * 1} 34100n {vdd * 1} 34101n {vdd * 0} 38100n {vdd * 0} 38101n {vdd * 1} 42100n {vdd * 1} 42101n {vdd * 0} 46100n {vdd * 0} 46101n {vdd * 1} 50100n {vdd * 1} 50101n {vdd * 0} 54100n {vdd * 0} 54101n {vdd * 1} 58100n {vdd * 1} 58101n {vdd * 0} 62100n {vdd * 0} 62101n {vdd * 1})
vtu4   tu4 0 pwl(0 {vdd * 1} 2600n {vdd * 1} 2601n {vdd * 0} 10600n {vdd * 0} 10601n {vdd * 1} 18600n {vdd * 1} 18601n {vdd * 0} 26600n {vdd * 0} 26601n {vdd * 1} 34100n {vdd * 1} 34101n {vdd * 0} 42100n {vdd * 0} 42101n {vdd * 1} 50100n {vdd * 1} 50101n {vdd * 0} 58100n {vdd * 0} 58101n {vdd * 1})
vtu5   tu5 0 pwl(0 {vdd * 1} 2600n {vdd * 1} 2601n {vdd * 0} 18600n {vdd * 0} 18601n {vdd * 1} 34100n {vdd * 1} 34101n {vdd * 0} 50100n {vdd * 0} 50101n {vdd * 1})
vcode0  code0 0 0
vcode1  code1 0 0
vcode2  code2 0 0
vcode3  code3 0 0
vcode4  code4 0 0
vcode5  code5 0 0
vcode6  code6 0 0
vcode7  code7 0 0
vcode8  code8 0 0
vcode9  code9 0 0
vcode10 code10 0 0
vcode11 code11 0 0
vunitv unitv 0 pwl(0 0.064 3300n 0.064 3301n 0.001 3800n 0.001 3801n 0.002 4300n 0.002 4301n 0.003 4800n 0.003 4801n 0.004 5300n 0.004 5301n 0.005 5800n 0.005 5801n 0.006 6300n 0.006 6301n 0.007 6800n 0.007 6801n 0.008 7300n 0.008 7301n 0.009 7800n 0.009 7801n 0.010 8300n 0.010 8301n 0.011 8800n 0.011 8801n 0.012 9300n 0.012 9301n 0.013 9800n 0.013 9801n 0.014 10300n 0.014 10301n 0.015 10800n 0.015 10801n 0.016 11300n 0.016 11301n 0.017 11800n 0.017 11801n 0.018 12300n 0.018 12301n 0.019 12800n 0.019 12801n 0.020 13300n 0.020 13301n 0.021 13800n 0.021 13801n 0.022 14300n 0.022 14301n 0.023 14800n 0.023 14801n 0.024 15300n 0.024 15301n 0.025 15800n 0.025 15801n 0.026 16300n 0.026 16301n 0.027 16800n 0.027 16801n 0.028 17300n 0.028 17301n 0.029 17800n 0.029 17801n 0.030 18300n 0.030 18301n 0.031 18800n 0.031 18801n 0.032 19300n 0.032 19301n 0.033 19800n 0.033 19801n 0.034 20300n 0.034 20301n 0.035 20800n 0.035 20801n 0.036 21300n 0.036 21301n 0.037 21800n 0.037 21801n 0.038 22300n 0.038 22301n 0.039 22800n 0.039 22801n 0.040 23300n 0.040 23301n 0.041 23800n 0.041 23801n 0.042 24300n 0.042 24301n 0.043 24800n 0.043 24801n 0.044 25300n 0.044 25301n 0.045 25800n 0.045 25801n 0.046 26300n 0.046 26301n 0.047 26800n 0.047 26801n 0.048 27300n 0.048 27301n 0.049 27800n 0.049 27801n 0.050 28300n 0.050 28301n 0.051 28800n 0.051 28801n 0.052 29300n 0.052 29301n 0.053 29800n 0.053 29801n 0.054 30300n 0.054 30301n 0.055 30800n 0.055 30801n 0.056 31300n 0.056 31301n 0.057 31800n 0.057 31801n 0.058 32300n 0.058 32301n 0.059 32800n 0.059 32801n 0.060 33300n 0.060 33301n 0.061 33800n 0.061 33801n 0.062 34300n 0.062 34301n 0.063 34800n 0.063 34801n 0.065 35300n 0.065 35301n 0.066 35800n 0.066 35801n 0.067 36300n 0.067 36301n 0.068 36800n 0.068 36801n 0.069 37300n 0.069 37301n 0.070 37800n 0.070 37801n 0.071 38300n 0.071 38301n 0.072 38800n 0.072 38801n 0.073 39300n 0.073 39301n 0.074 39800n 0.074 39801n 0.075 40300n 0.075 40301n 0.076 40800n 0.076 40801n 0.077 41300n 0.077 41301n 0.078 41800n 0.078 41801n 0.079 42300n 0.079 42301n 0.080 42800n 0.080 42801n 0.081 43300n 0.081 43301n 0.082 43800n 0.082 43801n 0.083 44300n 0.083 44301n 0.084 44800n 0.084 44801n 0.085 45300n 0.085 45301n 0.086 45800n 0.086 45801n 0.087 46300n 0.087 46301n 0.088 46800n 0.088 46801n 0.089 47300n 0.089 47301n 0.090 47800n 0.090 47801n 0.091 48300n 0.091 48301n 0.092 48800n 0.092 48801n 0.093 49300n 0.093 49301n 0.094 49800n 0.094 49801n 0.095 50300n 0.095 50301n 0.096 50800n 0.096 50801n 0.097 51300n 0.097 51301n 0.098 51800n 0.098 51801n 0.099 52300n 0.099 52301n 0.100 52800n 0.100 52801n 0.101 53300n 0.101 53301n 0.102 53800n 0.102 53801n 0.103 54300n 0.103 54301n 0.104 54800n 0.104 54801n 0.105 55300n 0.105 55301n 0.106 55800n 0.106 55801n 0.107 56300n 0.107 56301n 0.108 56800n 0.108 56801n 0.109 57300n 0.109 57301n 0.110 57800n 0.110 57801n 0.111 58300n 0.111 58301n 0.112 58800n 0.112 58801n 0.113 59300n 0.113 59301n 0.114 59800n 0.114 59801n 0.115 60300n 0.115 60301n 0.116 60800n 0.116 60801n 0.117 61300n 0.117 61301n 0.118 61800n 0.118 61801n 0.119 62300n 0.119 62301n 0.120 62800n 0.120 62801n 0.121 63300n 0.121 63301n 0.122 63800n 0.122 63801n 0.123 64300n 0.123 64301n 0.124 64800n 0.124 64801n 0.125 65300n 0.125 65301n 0.126 65800n 0.126 65801n 0.127 66300n 0.127 66301n 0.064)

xlogic clkl rst_n code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 dwa_en test_en test_side tu0 tu1 tu2 tu3 tu4 tu5 stby thm0 thm1 thm2 thm3 thm4 thm5 thm6 thm7 thm8 thm9 thm10 thm11 thm12 thm13 thm14 thm15 thm16 thm17 thm18 thm19 thm20 thm21 thm22 thm23 thm24 thm25 thm26 thm27 thm28 thm29 thm30 thm31 thm32 thm33 thm34 thm35 thm36 thm37 thm38 thm39 thm40 thm41 thm42 thm43 thm44 thm45 thm46 thm47 thm48 thm49 thm50 thm51 thm52 thm53 thm54 thm55 thm56 thm57 thm58 thm59 thm60 thm61 thm62 thl0 thl1 thl2 thl3 thl4 thl5 thl6 thl7 thl8 thl9 thl10 thl11 thl12 thl13 thl14 thl15 thl16 thl17 thl18 thl19 thl20 thl21 thl22 thl23 thl24 thl25 thl26 thl27 thl28 thl29 thl30 thl31 thl32 thl33 thl34 thl35 thl36 thl37 thl38 thl39 thl40 thl41 thl42 thl43 thl44 thl45 thl46 thl47 thl48 thl49 thl50 thl51 thl52 thl53 thl54 thl55 thl56 thl57 thl58 thl59 thl60 thl61 thl62 sel_p sel_n raz ready vddl 0 dac_logic_cosim vdd={vdd}

.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sump)=0.4 v(xdut.sumn)=0.4

.control
set num_threads=1

* element errors
* Values are set as numbers: reading a device before the first analysis
* crashes ngspice with d_cosim loaded. They are 1.005 and 0.995 times the
* nominal unit (53.045 fF at the typical corner), and the values actually
* simulated are printed after the run for the extraction.
alter @c.xdut.xmsbp.xc3.c1[capacitance] = 5.331023e-14
alter @c.xdut.xmsbp.xc17.c1[capacitance] = 5.277978e-14
alter @c.xdut.xmsbp.xc40.c1[capacitance] = 5.331023e-14
alter @c.xdut.xmsbp.xc58.c1[capacitance] = 5.277978e-14
alter @c.xdut.xmsbn.xc6.c1[capacitance] = 5.277978e-14
alter @c.xdut.xmsbn.xc22.c1[capacitance] = 5.331023e-14
alter @c.xdut.xmsbn.xc35.c1[capacitance] = 5.277978e-14
alter @c.xdut.xmsbn.xc61.c1[capacitance] = 5.331023e-14

save v(outp) v(outn) v(unitv)
tran 20n 67020n
wrdata capture.txt v(outp) v(outn) v(unitv)
let cu = @c.xdut.xmsbp.xc0.c1[capacitance]
echo "capacitor unit $&cu"
let c = @c.xdut.xmsbp.xc3.c1[capacitance]
echo "capacitor p3 $&c"
let c = @c.xdut.xmsbp.xc17.c1[capacitance]
echo "capacitor p17 $&c"
let c = @c.xdut.xmsbp.xc40.c1[capacitance]
echo "capacitor p40 $&c"
let c = @c.xdut.xmsbp.xc58.c1[capacitance]
echo "capacitor p58 $&c"
let c = @c.xdut.xmsbn.xc6.c1[capacitance]
echo "capacitor n6 $&c"
let c = @c.xdut.xmsbn.xc22.c1[capacitance]
echo "capacitor n22 $&c"
let c = @c.xdut.xmsbn.xc35.c1[capacitance]
echo "capacitor n35 $&c"
let c = @c.xdut.xmsbn.xc61.c1[capacitance]
echo "capacitor n61 $&c"
.endc
.end
