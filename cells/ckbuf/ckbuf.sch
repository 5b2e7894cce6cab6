v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -520 0 0 {name=p3 lab=outp}
C {opin.sym} -400 -480 0 0 {name=p4 lab=outn}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=vbn}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p7 lab=vss}
C {nfet.sym} 0 0 0 0 {name=Ntail model=nmos_lvt nfin=120}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbn}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {120 fins at 10 uA a fin; 1.07 mA at tt with the tail node at 0.16 V} 60 -40 0 0 0.2 0.2 {}
C {nfet.sym} 0 -200 0 0 {name=Npos model=nmos_slvt nfin=48}
C {lab_pin.sym} 20 -230 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 -170 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=vss}
T {slvt at about 11 uA a fin holds the tail node at 0.16 V with a 0.5 V input common mode} 60 -240 0 0 0.2 0.2 {}
C {nfet.sym} 300 -200 0 0 {name=Nneg model=nmos_slvt nfin=48}
C {lab_pin.sym} 320 -230 0 1 {name=l9 lab=outp}
C {lab_pin.sym} 280 -200 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 320 -170 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 -200 0 1 {name=l12 lab=vss}
T {matches Npos} 360 -240 0 0 0.2 0.2 {}
C {res.sym} 0 -450 0 0 {name=Rp m=1 value="\{180*rfac\}"}
C {lab_pin.sym} 0 -480 0 0 {name=l13 lab=vdd}
C {lab_pin.sym} 0 -420 0 0 {name=l14 lab=outp}
T {puts the output common mode near 0.61 V, high enough for the interpolator pairs} 60 -490 0 0 0.2 0.2 {}
C {res.sym} 300 -450 0 0 {name=Rn m=1 value="\{180*rfac\}"}
C {lab_pin.sym} 300 -480 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 300 -420 0 0 {name=l16 lab=outn}
T {matches Rp} 360 -490 0 0 0.2 0.2 {}
C {capa.sym} 600 -450 0 0 {name=Cp m=1 value="\{120f*cfac\}"}
C {lab_pin.sym} 600 -480 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 600 -420 0 0 {name=l18 lab=vss}
T {slows the edges to near a sine, which the interpolator needs for even steps} 660 -490 0 0 0.2 0.2 {}
C {capa.sym} 900 -450 0 0 {name=Cn m=1 value="\{120f*cfac\}"}
C {lab_pin.sym} 900 -480 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 900 -420 0 0 {name=l20 lab=vss}
T {matches Cp} 960 -490 0 0 0.2 0.2 {}
