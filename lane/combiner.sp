* laurel-blind combiner: four signed taps into one load
.subckt combiner x0p x0n x1p x1n x2p x2n x3p x3n
+ tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 tap1_0 tap1_1 tap1_2 tap1_3 tap1_4
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap3_0 tap3_1 tap3_2 tap3_3 tap3_4
+ yp yn vbn vdd vss

* taps
xtap0 x0p x0n tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 yp yn vbn vdd vss comb_tap
xtap1 x1p x1n tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 yp yn vbn vdd vss comb_tap
xtap2 x2p x2n tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 yp yn vbn vdd vss comb_tap
xtap3 x3p x3n tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 yp yn vbn vdd vss comb_tap

* shared load
xload yp yn vbn vdd vss comb_load
.ends
