.subckt combiner inp inn vdd vss
Rload inp inn 1k
.ends
