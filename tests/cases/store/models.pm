* nfet and pfet
.model nmos_lvt nmos level=72 nfin=1
.model pmos_lvt pmos level=72 nfin=1
