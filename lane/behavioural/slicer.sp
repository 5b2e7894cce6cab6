* behavioural stand-in for cells/slicer, as a load only: gate capacitance of 32 fins a side
.subckt slicer inp inn clk outp outn vdd vss
cinp inp vss 2f
cinn inn vss 2f
cclk clk vss 1f
routp outp vss 1meg
routn outn vss 1meg
.ends
