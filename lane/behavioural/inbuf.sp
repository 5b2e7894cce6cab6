* behavioural stand-in for cells/inbuf
.subckt inbuf inp inn outp outn vbn vdd vss
ibudget vdd vss 2m
ein a0 vss inp inn 1

* degeneration zero at 2.2 GHz, dc gain -16 dB
r1 a0 a1 842
c1 a0 a1 85.9f
r2 a1 vss 158
e1 b0 vss a1 vss 1

* load pole at 10 GHz
r3 b0 b1 1k
c3 b1 vss 15.92f

* output near 0.6 V common mode, soft limit at 0.2 V
bp outp vss v = 0.6 + 0.1*tanh(v(b1, vss)/0.2)
bn outn vss v = 0.6 - 0.1*tanh(v(b1, vss)/0.2)
.ends
