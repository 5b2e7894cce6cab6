* behavioural stand-in for cells/gain: gain 2.5, 12 GHz
.subckt gain inp inn outp outn vbn vdd vss
ibudget vdd vss 0.75m
bp outp vss i = 0.625m - 0.625m*tanh(v(inp, inn)/0.15)
bn outn vss i = 0.625m + 0.625m*tanh(v(inp, inn)/0.15)
rlp vdd outp 300
rln vdd outn 300
clp outp vss 44.2f
cln outn vss 44.2f
.ends
