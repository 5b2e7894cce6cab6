v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 kohm at 0.1 mA a side puts the outputs near 0.5 V, the sign comparator's common mode} -360 -460 0 0 0.2 0.2 {}
T {7.8 fF with the comparator input puts the 50% delay at 17 ps, midway between the rising and falling tap-to-s delays (14 and 21 ps at tt)} 0 -460 0 0 0.2 0.2 {}
T {8 fins a side load the tap net lightly, and the stage's gate-drain coupling is all that carries comparator kickback back to it} -400 -255 0 0 0.2 0.2 {}
T {matches Nip} -160 -255 0 0 0.2 0.2 {}
T {standard tail, 20 fins, 0.2 mA} -280 -115 0 0 0.2 0.2 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -700 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=vbn}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p7 lab=vss}
C {res.sym} -380 -400 0 0 {name=Rlp m=1 value="\{2k*rfac\}"}
C {lab_pin.sym} -380 -430 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -370 0 0 {name=l2 lab=outp}
C {res.sym} -260 -400 0 0 {name=Rln m=1 value="\{2k*rfac\}"}
C {lab_pin.sym} -260 -430 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -260 -370 0 0 {name=l4 lab=outn}
C {capa.sym} 40 -400 0 0 {name=Cp m=1 value="\{7.8f*cfac\}"}
C {lab_pin.sym} 40 -430 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 40 -370 0 0 {name=l6 lab=vss}
C {capa.sym} 160 -400 0 0 {name=Cn m=1 value="\{7.8f*cfac\}"}
C {lab_pin.sym} 160 -430 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 160 -370 0 0 {name=l8 lab=vss}
C {nfet.sym} -360 -200 0 0 {name=Nip model=nmos_lvt nfin=8}
C {lab_pin.sym} -340 -230 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -380 -200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -340 -170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -340 -200 0 1 {name=l12 lab=vss}
C {nfet.sym} -160 -200 0 0 {name=Nin model=nmos_lvt nfin=8}
C {lab_pin.sym} -140 -230 0 1 {name=l13 lab=outp}
C {lab_pin.sym} -180 -200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} -140 -170 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -140 -200 0 1 {name=l16 lab=vss}
C {nfet.sym} -260 -60 0 0 {name=Ntail model=nmos_lvt nfin=20}
C {lab_pin.sym} -240 -90 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -280 -60 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -240 -30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -240 -60 0 1 {name=l20 lab=vss}
