v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=ck}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=en}
C {opin.sym} -400 -520 0 0 {name=p3 lab=out}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
C {pfet.sym} 0 -200 0 0 {name=Npck model=pmos_lvt nfin=9}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=gate_b}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=ck}
C {lab_pin.sym} 20 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {nand of clock and enable; 9 fins balance the rise of gate_b against the 12-fin stack, so the gate adds no duty error at tt} 60 -240 0 0 0.2 0.2 {}
C {pfet.sym} 300 -200 0 0 {name=Npen model=pmos_lvt nfin=9}
C {lab_pin.sym} 320 -170 0 1 {name=l5 lab=gate_b}
C {lab_pin.sym} 280 -200 0 0 {name=l6 lab=en}
C {lab_pin.sym} 320 -230 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 320 -200 0 1 {name=l8 lab=vdd}
T {matches Npck} 360 -240 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=Nnck model=nmos_lvt nfin=12}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=gate_b}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ck}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=stack}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {clock on the top of the stack, so its edge sees no stack charge} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 200 0 0 {name=Nnen model=nmos_lvt nfin=12}
C {lab_pin.sym} 20 170 0 1 {name=l13 lab=stack}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l16 lab=vss}
T {matches Nnck} 60 160 0 0 0.2 0.2 {}
C {pfet.sym} 600 -200 0 0 {name=Noutp model=pmos_lvt nfin=16}
C {lab_pin.sym} 620 -170 0 1 {name=l17 lab=out}
C {lab_pin.sym} 580 -200 0 0 {name=l18 lab=gate_b}
C {lab_pin.sym} 620 -230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 620 -200 0 1 {name=l20 lab=vdd}
T {drives two slicer clock inputs, 120 fins of gate a phase} 660 -240 0 0 0.2 0.2 {}
C {nfet.sym} 600 -100 0 0 {name=Noutn model=nmos_lvt nfin=16}
C {lab_pin.sym} 620 -130 0 1 {name=l21 lab=out}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=gate_b}
C {lab_pin.sym} 620 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 660 -140 0 0 0.2 0.2 {}
