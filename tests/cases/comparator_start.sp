* adaptation comparators, a strobe gate and a latch, for the start levels
.subckt sample sp sn rp rn ip in st hi sx vdd vss
xhi sp sn rp rn st hi hib vdd vss cmp_mod
xsign ip in st sx sxb vdd vss cmp_sign
.ends sample

.subckt gated en strobe idle vdd vss
xconv vdd vss clk clkb vdd vss cml2cmos
xgate clkb en strobe vdd vss ckgate
xidle clk en idle vdd vss ckgate
.ends gated

.subckt hold d ck ckb q vdd vss
xlatch d ck ckb q vdd vss dlatch
.ends hold
