v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {2 kohm at about 93 uA a side puts the outputs near 0.52 V at tt and 0.46 V at ss, where the sign comparator's lvt pair still resolves} -360 -560 0 0 0.2 0.2 {}
T {3 fF beside the cascode drains and the comparator input puts the 50% delay at 19 ps at tt, between the rising and falling tap-to-s delays (14 and 21 ps)} 0 -560 0 0 0.2 0.2 {}
T {48 lvt fins a side bring the pair's own offset to about 12 mV at 3 sigma and give a gain of 2.9 to 3.9, so the comparator's offset counts for about a third. Each gate adds about 2.4 fF to its tap through the swap.} -400 -255 0 0 0.2 0.2 {}
T {matches Nip} -160 -255 0 0 0.2 0.2 {}
T {standard tail, 20 fins, 0.19 mA} -280 -115 0 0 0.2 0.2 {}
T {Cascodes with their gates on vdd keep the pair's Miller capacitance off the tap and the comparator's kickback away from it. They are as wide as the pair, because at ss they and the pair share 0.22 V between the outputs and the tail.} 0 -340 0 0 0.2 0.2 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -700 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=vbn}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p7 lab=vss}
C {res.sym} -380 -480 0 0 {name=Rlp m=1 value="\{2k*rfac\}"}
C {lab_pin.sym} -380 -510 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -450 0 0 {name=l2 lab=outp}
C {res.sym} -260 -480 0 0 {name=Rln m=1 value="\{2k*rfac\}"}
C {lab_pin.sym} -260 -510 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -260 -450 0 0 {name=l4 lab=outn}
C {capa.sym} 40 -480 0 0 {name=Cp m=1 value="\{3f*cfac\}"}
C {lab_pin.sym} 40 -510 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 40 -450 0 0 {name=l6 lab=vss}
C {capa.sym} 160 -480 0 0 {name=Cn m=1 value="\{3f*cfac\}"}
C {lab_pin.sym} 160 -510 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 160 -450 0 0 {name=l8 lab=vss}
C {nfet.sym} -360 -200 0 0 {name=Nip model=nmos_lvt nfin=48}
C {lab_pin.sym} -340 -230 0 1 {name=l9 lab=midn}
C {lab_pin.sym} -380 -200 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -340 -170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -340 -200 0 1 {name=l12 lab=vss}
C {nfet.sym} -160 -200 0 0 {name=Nin model=nmos_lvt nfin=48}
C {lab_pin.sym} -140 -230 0 1 {name=l13 lab=midp}
C {lab_pin.sym} -180 -200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} -140 -170 0 1 {name=l15 lab=tail}
C {lab_pin.sym} -140 -200 0 1 {name=l16 lab=vss}
C {nfet.sym} -260 -60 0 0 {name=Ntail model=nmos_lvt nfin=20}
C {lab_pin.sym} -240 -90 0 1 {name=l17 lab=tail}
C {lab_pin.sym} -280 -60 0 0 {name=l18 lab=vbn}
C {lab_pin.sym} -240 -30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -240 -60 0 1 {name=l20 lab=vss}
C {nfet.sym} -360 -320 0 0 {name=Ncn model=nmos_lvt nfin=48}
C {lab_pin.sym} -340 -350 0 1 {name=l21 lab=outn}
C {lab_pin.sym} -380 -320 0 0 {name=l22 lab=vdd}
C {lab_pin.sym} -340 -290 0 1 {name=l23 lab=midn}
C {lab_pin.sym} -340 -320 0 1 {name=l24 lab=vss}
C {nfet.sym} -160 -320 0 0 {name=Ncp model=nmos_lvt nfin=48}
C {lab_pin.sym} -140 -350 0 1 {name=l25 lab=outp}
C {lab_pin.sym} -180 -320 0 0 {name=l26 lab=vdd}
C {lab_pin.sym} -140 -290 0 1 {name=l27 lab=midp}
C {lab_pin.sym} -140 -320 0 1 {name=l28 lab=vss}
