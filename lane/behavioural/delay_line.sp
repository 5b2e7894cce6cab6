* behavioural stand-in for lane/delay_line.sp, trims ignored
.subckt delay_section inp inn outp outn vss
ein a0 vss inp inn 1
rsrc a0 a1 50
tline a1 vss a2 vss z0=50 td=30p
rload a2 vss 50
ebuf b0 vss a2 vss 2

* two poles at 9.8 GHz leave 0.6 of the gain at 8 GHz
r1 b0 b1 1k
c1 b1 vss 16.24f
e1 b2 vss b1 vss 1
r2 b2 b3 1k
c2 b3 vss 16.24f
bp outp vss v = 0.6 + 0.5*v(b3, vss)
bn outn vss v = 0.6 - 0.5*v(b3, vss)
.ends

.subckt delay_line x0p x0n x1p x1n x2p x2n x3p x3n trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2
+ trim3_0 trim3_1 trim3_2 vbn vdd vss
ibudget vdd vss 5.3m
xs1 x0p x0n x1p x1n vss delay_section
xs2 x1p x1n x2p x2n vss delay_section
xs3 x2p x2n x3p x3n vss delay_section
.ends
