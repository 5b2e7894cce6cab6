.subckt slicer inp inn clk outp outn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=8
Ninp dp inp tail vss nmos_rvt l=20n nfin=32
