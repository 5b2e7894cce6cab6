v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outn}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=sc}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=vctl}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {56 fins near 4.5 ua a fin for gm/id near 13, so the degeneration can be deep} -240 -160 0 0 0.2 0.2 {}
C {nfet.sym} -300 -100 0 0 {name=N1 model=nmos_lvt nfin=56}
C {lab_pin.sym} -280 -130 0 1 {name=l1 lab=outn}
C {lab_pin.sym} -320 -100 0 0 {name=l2 lab=inp}
C {lab_pin.sym} -280 -70 0 1 {name=l3 lab=s1}
C {lab_pin.sym} -280 -100 0 1 {name=l4 lab=vss}
C {nfet.sym} 400 -100 0 0 {name=N2 model=nmos_lvt nfin=56}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=inn}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=s2}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vss}
T {standard tails, 28 fins a side} 1160 -160 0 0 0.2 0.2 {}
C {nfet.sym} 1100 -100 0 0 {name=Ntp model=nmos_lvt nfin=28}
C {lab_pin.sym} 1120 -130 0 1 {name=l9 lab=s1}
C {lab_pin.sym} 1080 -100 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 1120 -70 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1120 -100 0 1 {name=l12 lab=vss}
C {nfet.sym} -300 120 0 0 {name=Ntn model=nmos_lvt nfin=28}
C {lab_pin.sym} -280 90 0 1 {name=l13 lab=s2}
C {lab_pin.sym} -320 120 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -280 150 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -280 120 0 1 {name=l16 lab=vss}
T {split tails keep the degeneration free of dc drop} 460 60 0 0 0.2 0.2 {}
C {res.sym} 400 120 0 0 {name=Rdeg m=1 value="\{1.6k*rfac\}"}
C {lab_pin.sym} 400 90 0 0 {name=l17 lab=s1}
C {lab_pin.sym} 400 150 0 0 {name=l18 lab=s2}
T {servo knob: triode across the bridge sets the stage gm} 1160 60 0 0 0.2 0.2 {}
C {nfet.sym} 1100 120 0 0 {name=Ndeg model=nmos_slvt nfin=32}
C {lab_pin.sym} 1120 90 0 1 {name=l19 lab=s1}
C {lab_pin.sym} 1080 120 0 0 {name=l20 lab=vctl}
C {lab_pin.sym} 1120 150 0 1 {name=l21 lab=s2}
C {lab_pin.sym} 1120 120 0 1 {name=l22 lab=vss}
T {about 0.15 v of drop puts the output common mode near 0.56 v} -240 280 0 0 0.2 0.2 {}
C {res.sym} -300 340 0 0 {name=Rlp m=1 value="\{520*rfac\}"}
C {lab_pin.sym} -300 310 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} -300 370 0 0 {name=l24 lab=outp}
C {res.sym} 400 340 0 0 {name=Rln m=1 value="\{520*rfac\}"}
C {lab_pin.sym} 400 310 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 400 370 0 0 {name=l26 lab=outn}
T {cross-coupled pair on the section tail sc; its current is the trim} 1160 280 0 0 0.2 0.2 {}
C {nfet.sym} 1100 340 0 0 {name=Nccp model=nmos_slvt nfin=8}
C {lab_pin.sym} 1120 310 0 1 {name=l27 lab=outp}
C {lab_pin.sym} 1080 340 0 0 {name=l28 lab=outn}
C {lab_pin.sym} 1120 370 0 1 {name=l29 lab=sc}
C {lab_pin.sym} 1120 340 0 1 {name=l30 lab=vss}
C {nfet.sym} -300 560 0 0 {name=Nccn model=nmos_slvt nfin=8}
C {lab_pin.sym} -280 530 0 1 {name=l31 lab=outn}
C {lab_pin.sym} -320 560 0 0 {name=l32 lab=outp}
C {lab_pin.sym} -280 590 0 1 {name=l33 lab=sc}
C {lab_pin.sym} -280 560 0 1 {name=l34 lab=vss}
T {floating, so it counts twice in the differential pole and leaves the common mode fast} 460 500 0 0 0.2 0.2 {}
C {capa.sym} 400 560 0 0 {name=Cload m=1 value="\{8f*cfac\}"}
C {lab_pin.sym} 400 530 0 0 {name=l35 lab=outp}
C {lab_pin.sym} 400 590 0 0 {name=l36 lab=outn}
