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
C {ipin.sym} -600 -240 0 0 {name=p6 lab=bleed}
C {ipin.sym} -600 -200 0 0 {name=p7 lab=vctl}
C {ipin.sym} -600 -160 0 0 {name=p8 lab=vbn}
C {iopin.sym} -600 -120 0 0 {name=p9 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p10 lab=vss}
T {56 fins near 5 ua a fin for gm/id near 13, so the degeneration can be deep} -240 -160 0 0 0.2 0.2 {}
C {nfet.sym} -300 -100 0 0 {name=N1,N2 model=nmos_lvt nfin=56}
C {lab_pin.sym} -280 -130 0 1 {name=l1 lab=outn,outp}
C {lab_pin.sym} -320 -100 0 0 {name=l2 lab=inp,inn}
C {lab_pin.sym} -280 -70 0 1 {name=l3 lab=s1,s2}
C {lab_pin.sym} -280 -100 0 1 {name=l4 lab=vss}
T {split tails, 28 fins a side} 460 -160 0 0 0.2 0.2 {}
C {nfet.sym} 400 -100 0 0 {name=Ntp,Ntn model=nmos_lvt nfin=28}
C {lab_pin.sym} 420 -130 0 1 {name=l5 lab=s1,s2}
C {lab_pin.sym} 380 -100 0 0 {name=l6 lab=vbn}
C {lab_pin.sym} 420 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 -100 0 1 {name=l8 lab=vss}
C {res.sym} 1100 -100 0 0 {name=Rdeg m=1 value="\{1.6k*rfac\}"}
C {lab_pin.sym} 1100 -130 0 0 {name=l9 lab=s1}
C {lab_pin.sym} 1100 -70 0 0 {name=l10 lab=s2}
T {servo knob. 64 fins leave the gain some headroom at ss with the passives at -15%} -240 60 0 0 0.2 0.2 {}
C {nfet.sym} -300 120 0 0 {name=Ndeg model=nmos_slvt nfin=64}
C {lab_pin.sym} -280 90 0 1 {name=l11 lab=s1}
C {lab_pin.sym} -320 120 0 0 {name=l12 lab=vctl}
C {lab_pin.sym} -280 150 0 1 {name=l13 lab=s2}
C {lab_pin.sym} -280 120 0 1 {name=l14 lab=vss}
T {about 0.19 v of drop with the bleed puts the output common mode near 0.52 v} 460 60 0 0 0.2 0.2 {}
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
C {capa.sym} 400 340 0 0 {name=Cload m=1 value="\{4.8f*cfac\}"}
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
