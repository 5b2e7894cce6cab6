* a divider, its latches and a slicer, for the start levels
.subckt top sp sn ck ckb q0 vdd vss
xinner sp sn ck ckb q0 half halfb vdd vss inner
.ends top

.subckt inner sp sn ck ckb q0 half halfb vdd vss
xdiv ck ckb half halfb quarter quarterb vdd vss div2
xsample sp sn ck s sb vdd vss slicer
xhold s quarter quarterb held vdd vss dlatch
xpass held ck ckb q0 vdd vss dlatch
.ends inner
