* The cells of bench lane
* inverter
.subckt inverter a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=3
.ends
