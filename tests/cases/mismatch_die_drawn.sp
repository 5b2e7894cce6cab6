* two levels over two leaf cells, as the lane's netlists hold them
.subckt pair inp inn outp outn vdd vss
Ninp outp inp tail vss nmos_lvt l=20n nfin=16
Ninn outn inn tail vss nmos_lvt l=20n nfin=16
Ntail tail vdd vss vss nmos_lvt l=20n nfin=4 delvtrand=1m
Rloadp vdd outp 1k
Rloadn vdd outn 1k
Cw tail 0 {wire_c}
.ends

.subckt buffer in out vdd vss
Np out in vdd vdd pmos_lvt l=20n nfin=1
Nn out in vss vss nmos_lvt l=20n nfin=1
.ends

.subckt stage inp inn outp outn vdd vss
xfirst inp inn mp mn vdd vss pair
xsecond mp mn outp outn
+ vdd vss pair
.ends stage

.subckt rx_lane inp inn outp outn vdd vss
xstage inp inn ap an vdd vss stage
xlast ap an outp outn vdd vss pair
xbuf outp bp vdd vss buffer
.ends

.subckt wrapped inp inn outp outn vdd vss
xinner inp inn outp outn vdd vss stage
.ends
