* behavioural stand-in for lane/combiner.sp
* a tap's current is its signed code times 80 uA, steered by tanh(v/0.1), into 250 ohm a side
.subckt combiner_tap inp inn b0 b1 b2 b3 sign outp outn vdd vss
.param half = {vdd/2}
bcode code vss v = (1 - 2*u(v(sign, vss) - half))
+ * (u(v(b0, vss) - half) + 2*u(v(b1, vss) - half) + 4*u(v(b2, vss) - half) + 8*u(v(b3, vss) - half))
rcode code vss 1meg
bp outp vss i = 0.15m - 40u*v(code, vss)*tanh(v(inp, inn)/0.1)
bn outn vss i = 0.15m + 40u*v(code, vss)*tanh(v(inp, inn)/0.1)
.ends

.subckt combiner x0p x0n x1p x1n x2p x2n x3p x3n
+ tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 tap1_0 tap1_1 tap1_2 tap1_3 tap1_4
+ tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap3_0 tap3_1 tap3_2 tap3_3 tap3_4
+ yp yn vbn vdd vss
ibudget vdd vss 3.6m
xt0 x0p x0n tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 yp yn vdd vss combiner_tap
xt1 x1p x1n tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 yp yn vdd vss combiner_tap
xt2 x2p x2n tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 yp yn vdd vss combiner_tap
xt3 x3p x3n tap3_0 tap3_1 tap3_2 tap3_3 tap3_4 yp yn vdd vss combiner_tap

* shared load, 32 fF puts the pole at 20 GHz
rlp vdd yp 250
rln vdd yn 250
clp yp vss 32f
cln yn vss 32f
.ends
