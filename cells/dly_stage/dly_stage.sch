v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -600 -440 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -400 0 0 {name=p2 lab=inn}
C {opin.sym} -600 -360 0 0 {name=p3 lab=outp}
C {opin.sym} -600 -320 0 0 {name=p4 lab=outn}
C {ipin.sym} -600 -280 0 0 {name=p5 lab=trim[0..2]}
C {ipin.sym} -600 -240 0 0 {name=p11 lab=gain[0..4]}
C {ipin.sym} -600 -200 0 0 {name=p6 lab=bleed}
C {ipin.sym} -600 -160 0 0 {name=p8 lab=vbn}
C {ipin.sym} -600 -140 0 0 {name=p12 lab=vtail}
C {iopin.sym} -600 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p10 lab=vss}
T {112 fins at about 1.5 ua a fin (tt) keep the load drop small where the constant-gm current is largest (ss, 0.665 v, 110 c, low resistors)} -240 -160 0 0 0.2 0.2 {}
C {nfet.sym} -300 -100 0 0 {name=N1,N2 model=nmos_lvt nfin=112}
C {lab_pin.sym} -280 -130 0 1 {name=l1 lab=outn,outp}
C {lab_pin.sym} -320 -100 0 0 {name=l2 lab=inp,inn}
C {lab_pin.sym} -280 -70 0 1 {name=l3 lab=s1,s2}
C {lab_pin.sym} -280 -100 0 1 {name=l4 lab=vss}
T {split tails on the constant-gm reference, 112 fins a side so they stay saturated where the load drop is largest} 460 -160 0 0 0.2 0.2 {}
C {nfet.sym} 400 -100 0 0 {name=Ntp,Ntn model=nmos_lvt nfin=112}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=s1,s2}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=vtail}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vss}
T {fixed part of the degeneration, the gain at code 0} 1160 -160 0 0 0.2 0.2 {}
C {res.sym} 1100 -100 0 0 {name=Rdeg m=1 value="\{784*rfac\}"}
C {lab_pin.sym} 1100 -130 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 1100 -70 0 0 {name=l10 lab=s2}
T {about 0.12 v of drop with the bleed puts the output common mode near 0.58 v at tt} 460 60 0 0 0.2 0.2 {}
C {res.sym} 400 120 0 0 {name=Rlp,Rln m=1 value="\{600*rfac\}"}
C {lab_pin.sym} 400 90 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 400 150 0 0 {name=l16 lab=outp,outn}
T {bleed: the same 40 ua a side as the offset pair puts on a first stage, cascoded so it hardly loads the output.} 1160 40 0 0 0.2 0.2 {}
T {bleed is at vcm on stages 2 to 5 and at vss on the first stage, where the offset pair takes its place} 1160 60 0 0 0.2 0.2 {}
C {nfet.sym} 1100 120 0 0 {name=Nbleed_p,Nbleed_n model=nmos_slvt nfin=8}
C {lab_pin.sym} 1120 90 0 1 {name=l17 lab=outp,outn}
C {lab_pin.sym} 1080 120 0 0 {name=l18 lab=bleed}
C {lab_pin.sym} 1120 150 0 1 {name=l19 lab=bleed_p,bleed_n}
C {lab_pin.sym} 1120 120 0 1 {name=l20 lab=vss}
C {nfet.sym} -300 340 0 0 {name=Nbleed_tailp,Nbleed_tailn model=nmos_lvt nfin=4}
C {lab_pin.sym} -280 310 0 1 {name=l21 lab=bleed_p,bleed_n}
C {lab_pin.sym} -320 340 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} -280 370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -280 340 0 1 {name=l24 lab=vss}
T {fixed part of the load, floating so it counts twice in the differential pole} 460 280 0 0 0.2 0.2 {}
C {capa.sym} 400 340 0 0 {name=Cload m=1 value="\{3.6f*cfac\}"}
C {lab_pin.sym} 400 310 0 0 {name=l25 lab=outp}
C {lab_pin.sym} 400 370 0 0 {name=l26 lab=outn}
T {delay trim: binary load capacitors of 1.8 ff a unit and a side, each unit about 4 ps a section at tt.} 1160 260 0 0 0.2 0.2 {}
T {switched to vss, because a trimmed load cannot make the stage latch and leaves its dc gain alone} 1160 280 0 0 0.2 0.2 {}
C {capa.sym} 1100 340 0 0 {name=Ct0p,Ct0n m=1 value="\{1.8f*cfac\}"}
C {lab_pin.sym} 1100 310 0 0 {name=l27 lab=outp,outn}
C {lab_pin.sym} 1100 370 0 0 {name=l28 lab=t0p,t0n}
C {capa.sym} -300 560 0 0 {name=Ct1p,Ct1n m=2 value="\{1.8f*cfac\}"}
C {lab_pin.sym} -300 530 0 0 {name=l29 lab=outp,outn}
C {lab_pin.sym} -300 590 0 0 {name=l30 lab=t1p,t1n}
C {capa.sym} 400 560 0 0 {name=Ct2p,Ct2n m=4 value="\{1.8f*cfac\}"}
C {lab_pin.sym} 400 530 0 0 {name=l31 lab=outp,outn}
C {lab_pin.sym} 400 590 0 0 {name=l32 lab=t2p,t2n}
T {2 fins a unit, so every bit has the same switch rc} 1160 500 0 0 0.2 0.2 {}
C {nfet.sym} 1100 560 0 0 {name=Ns0p,Ns0n model=nmos_lvt nfin=2}
C {lab_pin.sym} 1120 530 0 1 {name=l33 lab=t0p,t0n}
C {lab_pin.sym} 1080 560 0 0 {name=l34 lab=trim0}
C {lab_pin.sym} 1120 590 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 1120 560 0 1 {name=l36 lab=vss}
C {nfet.sym} -300 780 0 0 {name=Ns1p,Ns1n model=nmos_lvt nfin=4}
C {lab_pin.sym} -280 750 0 1 {name=l37 lab=t1p,t1n}
C {lab_pin.sym} -320 780 0 0 {name=l38 lab=trim1}
C {lab_pin.sym} -280 810 0 1 {name=l39 lab=vss}
C {lab_pin.sym} -280 780 0 1 {name=l40 lab=vss}
C {nfet.sym} 400 780 0 0 {name=Ns2p,Ns2n model=nmos_lvt nfin=8}
C {lab_pin.sym} 420 750 0 1 {name=l41 lab=t2p,t2n}
C {lab_pin.sym} 380 780 0 0 {name=l42 lab=trim2}
C {lab_pin.sym} 420 810 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 420 780 0 1 {name=l44 lab=vss}
T {gain code: binary units of 69 kohm, each split around its switch, where the signal is nil, so the switch carries no swing. a step is about 2.5% of section gain at tt} -240 1000 0 0 0.2 0.2 {}
T {2 fins a unit keep the switch near a tenth of the unit, so its mismatch is diluted} -240 1020 0 0 0.2 0.2 {}
C {res.sym} -300 1100 0 0 {name=Rgp0,Rgn0 m=1 value="\{34.5k*rfac\}"}
C {lab_pin.sym} -300 1070 0 0 {name=l45 lab=s1,gn0}
C {lab_pin.sym} -300 1130 0 0 {name=l46 lab=gp0,s2}
C {nfet.sym} -100 1100 0 0 {name=Ngs0 model=nmos_lvt nfin=2}
C {lab_pin.sym} -80 1070 0 1 {name=l47 lab=gp0}
C {lab_pin.sym} -120 1100 0 0 {name=l48 lab=gain0}
C {lab_pin.sym} -80 1130 0 1 {name=l49 lab=gn0}
C {lab_pin.sym} -80 1100 0 1 {name=l50 lab=vss}
C {res.sym} 400 1100 0 0 {name=Rgp1,Rgn1 m=2 value="\{34.5k*rfac\}"}
C {lab_pin.sym} 400 1070 0 0 {name=l51 lab=s1,gn1}
C {lab_pin.sym} 400 1130 0 0 {name=l52 lab=gp1,s2}
C {nfet.sym} 600 1100 0 0 {name=Ngs1 model=nmos_lvt nfin=4}
C {lab_pin.sym} 620 1070 0 1 {name=l53 lab=gp1}
C {lab_pin.sym} 580 1100 0 0 {name=l54 lab=gain1}
C {lab_pin.sym} 620 1130 0 1 {name=l55 lab=gn1}
C {lab_pin.sym} 620 1100 0 1 {name=l56 lab=vss}
C {res.sym} 1100 1100 0 0 {name=Rgp2,Rgn2 m=4 value="\{34.5k*rfac\}"}
C {lab_pin.sym} 1100 1070 0 0 {name=l57 lab=s1,gn2}
C {lab_pin.sym} 1100 1130 0 0 {name=l58 lab=gp2,s2}
C {nfet.sym} 1300 1100 0 0 {name=Ngs2 model=nmos_lvt nfin=8}
C {lab_pin.sym} 1320 1070 0 1 {name=l59 lab=gp2}
C {lab_pin.sym} 1280 1100 0 0 {name=l60 lab=gain2}
C {lab_pin.sym} 1320 1130 0 1 {name=l61 lab=gn2}
C {lab_pin.sym} 1320 1100 0 1 {name=l62 lab=vss}
C {res.sym} -300 1400 0 0 {name=Rgp3,Rgn3 m=8 value="\{34.5k*rfac\}"}
C {lab_pin.sym} -300 1370 0 0 {name=l63 lab=s1,gn3}
C {lab_pin.sym} -300 1430 0 0 {name=l64 lab=gp3,s2}
C {nfet.sym} -100 1400 0 0 {name=Ngs3 model=nmos_lvt nfin=16}
C {lab_pin.sym} -80 1370 0 1 {name=l65 lab=gp3}
C {lab_pin.sym} -120 1400 0 0 {name=l66 lab=gain3}
C {lab_pin.sym} -80 1430 0 1 {name=l67 lab=gn3}
C {lab_pin.sym} -80 1400 0 1 {name=l68 lab=vss}
C {res.sym} 400 1400 0 0 {name=Rgp4,Rgn4 m=16 value="\{34.5k*rfac\}"}
C {lab_pin.sym} 400 1370 0 0 {name=l69 lab=s1,gn4}
C {lab_pin.sym} 400 1430 0 0 {name=l70 lab=gp4,s2}
C {nfet.sym} 600 1400 0 0 {name=Ngs4 model=nmos_lvt nfin=32}
C {lab_pin.sym} 620 1370 0 1 {name=l71 lab=gp4}
C {lab_pin.sym} 580 1400 0 0 {name=l72 lab=gain4}
C {lab_pin.sym} 620 1430 0 1 {name=l73 lab=gn4}
C {lab_pin.sym} 620 1400 0 1 {name=l74 lab=vss}
