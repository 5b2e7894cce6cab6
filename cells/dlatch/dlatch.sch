v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2-fin clocked inverter, transparent while clk is high. The clock devices sit next to x so a changing d can't disturb it} -220 -230 0 0 0.2 0.2 {}
T {1-fin clocked feedback holds x while clk is low. Without it the deserialiser deck had no operating point} 0 -230 0 0 0.2 0.2 {}
T {2-fin output, which in the phase latches drives up to ten latch clocks} 220 -110 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=d}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=clk}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=clkb}
C {opin.sym} -400 -80 0 0 {name=p4 lab=q}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {pfet.sym} -160 -160 0 0 {name=Nin_p model=pmos_lvt nfin=2}
C {lab_pin.sym} -140 -190 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -160 0 0 {name=l2 lab=d}
C {lab_pin.sym} -140 -130 0 1 {name=l3 lab=pu}
C {lab_pin.sym} -140 -160 0 1 {name=l4 lab=vdd}
C {pfet.sym} -160 -40 0 0 {name=Nclk_p model=pmos_lvt nfin=2}
C {lab_pin.sym} -140 -70 0 1 {name=l5 lab=pu}
C {lab_pin.sym} -180 -40 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} -140 -10 0 1 {name=l7 lab=x}
C {lab_pin.sym} -140 -40 0 1 {name=l8 lab=vdd}
C {nfet.sym} -160 80 0 0 {name=Nclk_n model=nmos_lvt nfin=2}
C {lab_pin.sym} -140 50 0 1 {name=l9 lab=x}
C {lab_pin.sym} -180 80 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -140 110 0 1 {name=l11 lab=pd}
C {lab_pin.sym} -140 80 0 1 {name=l12 lab=vss}
C {nfet.sym} -160 200 0 0 {name=Nin_n model=nmos_lvt nfin=2}
C {lab_pin.sym} -140 170 0 1 {name=l13 lab=pd}
C {lab_pin.sym} -180 200 0 0 {name=l14 lab=d}
C {lab_pin.sym} -140 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -140 200 0 1 {name=l16 lab=vss}
C {pfet.sym} 40 -160 0 0 {name=Nhold_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 60 -190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -160 0 0 {name=l18 lab=q}
C {lab_pin.sym} 60 -130 0 1 {name=l19 lab=fu}
C {lab_pin.sym} 60 -160 0 1 {name=l20 lab=vdd}
C {pfet.sym} 40 -40 0 0 {name=Nhold_clk_p model=pmos_lvt nfin=1}
C {lab_pin.sym} 60 -70 0 1 {name=l21 lab=fu}
C {lab_pin.sym} 20 -40 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 60 -10 0 1 {name=l23 lab=x}
C {lab_pin.sym} 60 -40 0 1 {name=l24 lab=vdd}
C {nfet.sym} 40 80 0 0 {name=Nhold_clk_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 60 50 0 1 {name=l25 lab=x}
C {lab_pin.sym} 20 80 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 60 110 0 1 {name=l27 lab=fd}
C {lab_pin.sym} 60 80 0 1 {name=l28 lab=vss}
C {nfet.sym} 40 200 0 0 {name=Nhold_n model=nmos_lvt nfin=1}
C {lab_pin.sym} 60 170 0 1 {name=l29 lab=fd}
C {lab_pin.sym} 20 200 0 0 {name=l30 lab=q}
C {lab_pin.sym} 60 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 60 200 0 1 {name=l32 lab=vss}
C {pfet.sym} 240 -40 0 0 {name=Nout_p model=pmos_lvt nfin=2}
C {lab_pin.sym} 260 -70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 -40 0 0 {name=l34 lab=x}
C {lab_pin.sym} 260 -10 0 1 {name=l35 lab=q}
C {lab_pin.sym} 260 -40 0 1 {name=l36 lab=vdd}
C {nfet.sym} 240 80 0 0 {name=Nout_n model=nmos_lvt nfin=2}
C {lab_pin.sym} 260 50 0 1 {name=l37 lab=q}
C {lab_pin.sym} 220 80 0 0 {name=l38 lab=x}
C {lab_pin.sym} 260 110 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 260 80 0 1 {name=l40 lab=vss}
