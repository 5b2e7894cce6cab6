+ xdiv ck ckb half halfb quarter quarterb vdd vss div2
.subckt top sp sn ck ckb q0 vdd vss
.ends top
