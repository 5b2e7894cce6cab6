.subckt delay_line x0p x0n x1p x1n x2p x2n x3p x3n trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2
+ trim3_0 trim3_1 trim3_2 gain1_0 gain1_1 gain1_2 gain1_3 gain1_4 gain2_0 gain2_1 gain2_2 gain2_3 gain2_4
+ gain3_0 gain3_1 gain3_2 gain3_3 gain3_4 vbn vdd vss

* section 1 input is ac-coupled onto the stages' own input level, because x0 sits wherever the
* input buffer puts it
Ccouple_p x0p a1p {2p*cfac}
Ccouple_n x0n a1n {2p*cfac}
Rbias_p a1p vcm1 {2meg*rfac}
Rbias_n a1n vcm1 {2meg*rfac}

xcore vtail vdd vss dly_bias

* the first stage of a section has its bleed off (vss) and carries the offset pair instead

* section 1
xstage1_1 a1p a1n d1_1p d1_1n trim1_0 trim1_1 trim1_2 gain1_0 gain1_1 gain1_2 gain1_3 gain1_4 vss vbn vtail vdd vss dly_stage
xstage1_2 d1_1p d1_1n d1_2p d1_2n trim1_0 trim1_1 trim1_2 gain1_0 gain1_1 gain1_2 gain1_3 gain1_4 vcm1 vbn vtail vdd vss dly_stage
xstage1_3 d1_2p d1_2n d1_3p d1_3n trim1_0 trim1_1 trim1_2 gain1_0 gain1_1 gain1_2 gain1_3 gain1_4 vcm1 vbn vtail vdd vss dly_stage
xstage1_4 d1_3p d1_3n d1_4p d1_4n trim1_0 trim1_1 trim1_2 gain1_0 gain1_1 gain1_2 gain1_3 gain1_4 vcm1 vbn vtail vdd vss dly_stage
xstage1_5 d1_4p d1_4n x1p x1n trim1_0 trim1_1 trim1_2 gain1_0 gain1_1 gain1_2 gain1_3 gain1_4 vcm1 vbn vtail vdd vss dly_stage
xservo1 vcm1 x1p x1n d1_1p d1_1n vbn vdd vss dly_servo

* section 2
xstage2_1 x1p x1n d2_1p d2_1n trim2_0 trim2_1 trim2_2 gain2_0 gain2_1 gain2_2 gain2_3 gain2_4 vss vbn vtail vdd vss dly_stage
xstage2_2 d2_1p d2_1n d2_2p d2_2n trim2_0 trim2_1 trim2_2 gain2_0 gain2_1 gain2_2 gain2_3 gain2_4 vcm2 vbn vtail vdd vss dly_stage
xstage2_3 d2_2p d2_2n d2_3p d2_3n trim2_0 trim2_1 trim2_2 gain2_0 gain2_1 gain2_2 gain2_3 gain2_4 vcm2 vbn vtail vdd vss dly_stage
xstage2_4 d2_3p d2_3n d2_4p d2_4n trim2_0 trim2_1 trim2_2 gain2_0 gain2_1 gain2_2 gain2_3 gain2_4 vcm2 vbn vtail vdd vss dly_stage
xstage2_5 d2_4p d2_4n x2p x2n trim2_0 trim2_1 trim2_2 gain2_0 gain2_1 gain2_2 gain2_3 gain2_4 vcm2 vbn vtail vdd vss dly_stage
xservo2 vcm2 x2p x2n d2_1p d2_1n vbn vdd vss dly_servo

* section 3
xstage3_1 x2p x2n d3_1p d3_1n trim3_0 trim3_1 trim3_2 gain3_0 gain3_1 gain3_2 gain3_3 gain3_4 vss vbn vtail vdd vss dly_stage
xstage3_2 d3_1p d3_1n d3_2p d3_2n trim3_0 trim3_1 trim3_2 gain3_0 gain3_1 gain3_2 gain3_3 gain3_4 vcm3 vbn vtail vdd vss dly_stage
xstage3_3 d3_2p d3_2n d3_3p d3_3n trim3_0 trim3_1 trim3_2 gain3_0 gain3_1 gain3_2 gain3_3 gain3_4 vcm3 vbn vtail vdd vss dly_stage
xstage3_4 d3_3p d3_3n d3_4p d3_4n trim3_0 trim3_1 trim3_2 gain3_0 gain3_1 gain3_2 gain3_3 gain3_4 vcm3 vbn vtail vdd vss dly_stage
xstage3_5 d3_4p d3_4n x3p x3n trim3_0 trim3_1 trim3_2 gain3_0 gain3_1 gain3_2 gain3_3 gain3_4 vcm3 vbn vtail vdd vss dly_stage
xservo3 vcm3 x3p x3n d3_1p d3_1n vbn vdd vss dly_servo

* x2 and x3 carry about what tap 1 adds to x1 at the strongest code, so the three sections
* share one trim range
Cmatch_x2p x2p vss {14f*cfac}
Cmatch_x2n x2n vss {14f*cfac}
Cmatch_x3p x3p vss {14f*cfac}
Cmatch_x3n x3n vss {14f*cfac}
.ends
