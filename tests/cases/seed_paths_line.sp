.subckt delay_line inp inn outp outn vdd vss
xcore tail vdd vss core
xstage inp inn outp outn tail vdd vss pair
.ends
