* slicers, dividers and 1:4 deserialisers
.subckt deser sp sn dck_p dck_n eck_p eck_n d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7
+ clk2g vdd vss
xphases sp sn dck_p dck_n eck_p eck_n d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7
+ clk2g ab c cb vdd vss deser_phases
.ends deser

* deserialiser with the divider phases that time the comparator samples
.subckt deser_phases sp sn dck_p dck_n eck_p eck_n d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7
+ clk2g ab c cb vdd vss

* slicers, even bits on dck_p and odd bits on dck_n, edges half a bit later on eck
xsde sp sn dck_p de deb vdd vss slicer
xsdo sp sn dck_n do dob vdd vss slicer
xsee sp sn eck_p ee eeb vdd vss slicer
xseo sp sn eck_n eo eob vdd vss slicer

* dividers
* b lags a by a quarter of its 4 GHz period, and dd lags c by 125 ps
xdiva dck_p dck_n a ab b bb vdd vss div2
xdivb a ab c cb dd ddb vdd vss div2

* 62.5 ps phases
* e and f follow c and dd by 62.5 ps. They are retimed on b rather than divided again, so their
* order can't depend on how the dividers start.
xphe c b bb e vdd vss dlatch
xpheb cb b bb eb vdd vss dlatch
xphf dd bb b f vdd vss dlatch
xphfb ddb bb b fb vdd vss dlatch

* clk2g is a copy of dd so that its load stays off the latch clocks
xclk2g c ab a clk2g vdd vss dlatch

* word latches
* Phase n closes 62.5n ps after c rises at the dck_p edge that samples d0. Its clock is cb for
* n = 0 and 8, eb for 1, ddb for 2, fb for 3, c for 4, e for 5, dd for 6 and f for 7. Bit m and
* edge m are caught at n = m + 1 and handed on until they rest in a latch that closes at n = 7
* or 8, and clk2g rises at n = 10.
xd0a de eb e d0a vdd vss dlatch
xd0b d0a c cb d0b vdd vss dlatch
xd0c d0b f fb d0 vdd vss dlatch
xd1a do ddb dd d1a vdd vss dlatch
xd1b d1a e eb d1b vdd vss dlatch
xd1c d1b cb c d1 vdd vss dlatch
xd2a de fb f d2a vdd vss dlatch
xd2b d2a f fb d2 vdd vss dlatch
xd3a do c cb d3a vdd vss dlatch
xd3b d3a f fb d3 vdd vss dlatch
xd4a de e eb d4a vdd vss dlatch
xd4b d4a cb c d4 vdd vss dlatch
xd5a do dd ddb d5a vdd vss dlatch
xd5b d5a cb c d5 vdd vss dlatch
xd6a de f fb d6 vdd vss dlatch
xd7a do cb c d7 vdd vss dlatch

xe0a ee eb e e0a vdd vss dlatch
xe0b e0a c cb e0b vdd vss dlatch
xe0c e0b f fb e0 vdd vss dlatch
xe1a eo ddb dd e1a vdd vss dlatch
xe1b e1a e eb e1b vdd vss dlatch
xe1c e1b cb c e1 vdd vss dlatch
xe2a ee fb f e2a vdd vss dlatch
xe2b e2a f fb e2 vdd vss dlatch
xe3a eo c cb e3a vdd vss dlatch
xe3b e3a f fb e3 vdd vss dlatch
xe4a ee e eb e4a vdd vss dlatch
xe4b e4a cb c e4 vdd vss dlatch
xe5a eo dd ddb e5a vdd vss dlatch
xe5b e5a cb c e5 vdd vss dlatch
xe6a ee f fb e6 vdd vss dlatch
xe7a eo cb c e7 vdd vss dlatch
.ends deser_phases
