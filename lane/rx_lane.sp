.subckt rx_lane padp padn ibias cki_p cki_n ckq_p ckq_n
+ tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap3_0 tap3_1 tap3_2 tap3_3 tap3_4
+ trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2
+ gain1_0 gain1_1 gain1_2 gain1_3 gain1_4 gain2_0 gain2_1 gain2_2 gain2_3 gain2_4 gain3_0 gain3_1 gain3_2 gain3_3 gain3_4
+ pid_therm0 pid_therm1 pid_therm2 pid_therm3 pid_therm4 pid_therm5 pid_therm6 pid_therm7 pid_therm8 pid_therm9 pid_therm10 pid_therm11 pid_therm12 pid_therm13 pid_therm14 pid_therm15
+ pid_quad0 pid_quad1 pid_quad2 pid_quad3
+ pie_therm0 pie_therm1 pie_therm2 pie_therm3 pie_therm4 pie_therm5 pie_therm6 pie_therm7 pie_therm8 pie_therm9 pie_therm10 pie_therm11 pie_therm12 pie_therm13 pie_therm14 pie_therm15
+ pie_quad0 pie_quad1 pie_quad2 pie_quad3 mod0 mod1 mod2 mod3 mod4
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk2g
+ cma_hi cma_lo cma_sx0 cma_sx1 cma_sx2 cma_sx3 cma_chop cma_d cma_valid vdd vss

xbias ibias vbn vcm_in vdd vss bias
xterm padp padn inp inn vcm_in vss rx_term
xinbuf inp inn x0p x0n vbn vdd vss inbuf

xdelay x0p x0n x1p x1n x2p x2n x3p x3n
+ trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2
+ gain1_0 gain1_1 gain1_2 gain1_3 gain1_4 gain2_0 gain2_1 gain2_2 gain2_3 gain2_4 gain3_0 gain3_1 gain3_2 gain3_3 gain3_4
+ vbn vdd vss delay_line

xcombiner x0p x0n x1p x1n x2p x2n x3p x3n
+ tap0_0 tap0_1 tap0_2 tap0_3 tap0_4 tap1_0 tap1_1 tap1_2 tap1_3 tap1_4 tap2_0 tap2_1 tap2_2 tap2_3 tap2_4 tap3_0 tap3_1 tap3_2 tap3_3 tap3_4
+ yp yn vbn vdd vss combiner

xgain yp yn sp sn vbn vdd vss gain

xclocking cki_p cki_n ckq_p ckq_n
+ pid_therm0 pid_therm1 pid_therm2 pid_therm3 pid_therm4 pid_therm5 pid_therm6 pid_therm7 pid_therm8 pid_therm9 pid_therm10 pid_therm11 pid_therm12 pid_therm13 pid_therm14 pid_therm15
+ pid_quad0 pid_quad1 pid_quad2 pid_quad3
+ pie_therm0 pie_therm1 pie_therm2 pie_therm3 pie_therm4 pie_therm5 pie_therm6 pie_therm7 pie_therm8 pie_therm9 pie_therm10 pie_therm11 pie_therm12 pie_therm13 pie_therm14 pie_therm15
+ pie_quad0 pie_quad1 pie_quad2 pie_quad3
+ dck_p dck_n eck_p eck_n enable strobe pid_p pid_n vbn vdd vss clocking_strobed

xdeser sp sn dck_p dck_n eck_p eck_n
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk2g ab c cb vdd vss deser_phases

xcomparators sp sn x0p x0n x1p x1n x2p x2n x3p x3n mod0 mod1 mod2 mod3 mod4
+ strobe ab c cb d0 enable cma_hi cma_lo cma_sx0 cma_sx1 cma_sx2 cma_sx3 cma_chop cma_d cma_valid
+ vbn vdd vss comparators
.ends
