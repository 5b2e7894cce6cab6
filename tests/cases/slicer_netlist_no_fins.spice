.subckt slicer inp inn clk outp outn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n
Ninp dp inp tail vss nmos_rvt l=20n nfin=32
Ninn dn inn tail vss nmos_rvt l=20n nfin=32
.ends
