* cells
.subckt core out vdd vss
N1 out out vss vss nmos_lvt l=20n nfin=8
Rb out vss {2k*rfac}
.ends
.subckt pair inp inn outp outn tail vdd vss
N1 outn inp s vss nmos_lvt l=20n nfin=16
N2 outp inn s vss nmos_lvt l=20n nfin=16
Nt s tail vss vss nmos_lvt l=20n nfin=4
.ends
