v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -1400 0 0 {name=p1 lab=ip}
C {ipin.sym} -400 -1360 0 0 {name=p2 lab=in}
C {ipin.sym} -400 -1320 0 0 {name=p3 lab=qp}
C {ipin.sym} -400 -1280 0 0 {name=p4 lab=qn}
C {ipin.sym} -400 -1240 0 0 {name=p5 lab=therm[0..15]}
C {ipin.sym} -400 -1200 0 0 {name=p6 lab=quad[0..3]}
C {opin.sym} -400 -1160 0 0 {name=p7 lab=outp}
C {opin.sym} -400 -1120 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 -1080 0 0 {name=p9 lab=vbn}
C {iopin.sym} -400 -1040 0 0 {name=p10 lab=vdd}
C {iopin.sym} -400 -1000 0 0 {name=p11 lab=vss}
T {slot signs from the one-hot quadrant. slot a carries +i in quadrants 0 and 3, slot b carries +q in quadrants 0 and 1} -20 -1500 0 0 0.25 0.25 {}
T {nor of two quadrants a slot, two fins each in the pmos stack} 60 -1440 0 0 0.2 0.2 {}
C {pfet.sym} 0 -1400 0 0 {name=Nnorapa,Nnorbpa model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -1430 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 -1400 0 0 {name=l2 lab=quad1,quad2}
C {lab_pin.sym} 20 -1370 0 1 {name=l3 lab=nora_mid,norb_mid}
C {lab_pin.sym} 20 -1400 0 1 {name=l4 lab=vdd}
C {pfet.sym} 0 -1280 0 0 {name=Nnorapb,Nnorbpb model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 -1310 0 1 {name=l5 lab=nora_mid,norb_mid}
C {lab_pin.sym} -20 -1280 0 0 {name=l6 lab=quad2,quad3}
C {lab_pin.sym} 20 -1250 0 1 {name=l7 lab=apos,bpos}
C {lab_pin.sym} 20 -1280 0 1 {name=l8 lab=vdd}
T {minimum size, the signs switch only at zero slot weight} 60 -1200 0 0 0.2 0.2 {}
C {nfet.sym} 0 -1140 0 0 {name=Nnorana,Nnorbna model=nmos_lvt nfin=1}
C {lab_pin.sym} 20 -1170 0 1 {name=l9 lab=apos,bpos}
C {lab_pin.sym} -20 -1140 0 0 {name=l10 lab=quad1,quad2}
C {lab_pin.sym} 20 -1110 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 -1140 0 1 {name=l12 lab=vss}
C {nfet.sym} 300 -1140 0 0 {name=Nnoranb,Nnorbnb model=nmos_lvt nfin=1}
C {lab_pin.sym} 320 -1170 0 1 {name=l13 lab=apos,bpos}
C {lab_pin.sym} 280 -1140 0 0 {name=l14 lab=quad2,quad3}
C {lab_pin.sym} 320 -1110 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 320 -1140 0 1 {name=l16 lab=vss}
T {minimum size, static between steps} 360 -1440 0 0 0.2 0.2 {}
C {pfet.sym} 300 -1400 0 0 {name=Ninvap,Ninvbp model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 -1430 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 280 -1400 0 0 {name=l18 lab=apos,bpos}
C {lab_pin.sym} 320 -1370 0 1 {name=l19 lab=aneg,bneg}
C {lab_pin.sym} 320 -1400 0 1 {name=l20 lab=vdd}
C {nfet.sym} 300 -1280 0 0 {name=Ninvan,Ninvbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 320 -1310 0 1 {name=l21 lab=aneg,bneg}
C {lab_pin.sym} 280 -1280 0 0 {name=l22 lab=apos,bpos}
C {lab_pin.sym} 320 -1250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 320 -1280 0 1 {name=l24 lab=vss}
T {slot input muxes. 8 fins keep the pass resistance under 1 kohm against the unit pairs' gates, and every path has the same, so i and q keep their spacing} 660 -1440 0 0 0.2 0.2 {}
C {pfet.sym} 700 -1400 0 0 {name=Nmap,Nman,Nmxp,Nmxn,Nmbp,Nmbn,Nmyp,Nmyn model=pmos_slvt nfin=8}
C {lab_pin.sym} 720 -1430 0 1 {name=l25 lab=ip,in,in,ip,qp,qn,qn,qp}
C {lab_pin.sym} 680 -1400 0 0 {name=l26 lab=2*aneg,2*apos,2*bneg,2*bpos}
C {lab_pin.sym} 720 -1370 0 1 {name=l27 lab=gap,gan,gap,gan,gbp,gbn,gbp,gbn}
C {lab_pin.sym} 720 -1400 0 1 {name=l28 lab=vdd}
T {0.75 mA mean a side puts the output common mode near 0.59 V} 660 -1240 0 0 0.2 0.2 {}
C {res.sym} 700 -1180 0 0 {name=Rp,Rn m=1 value="\{150*rfac\}"}
C {lab_pin.sym} 700 -1210 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 700 -1150 0 0 {name=l30 lab=outp,outn}
T {rounds the summed edges towards a sine, which keeps the steps even} 1060 -1240 0 0 0.2 0.2 {}
C {capa.sym} 1000 -1180 0 0 {name=Cp,Cn m=1 value="\{60f*cfac\}"}
C {lab_pin.sym} 1000 -1210 0 0 {name=l31 lab=outp,outn}
C {lab_pin.sym} 1000 -1150 0 0 {name=l32 lab=vss}
T {sixteen current units, each steered to slot a or slot b by its thermometer bit} -20 -820 0 0 0.25 0.25 {}
T {complement for the slot a switch, minimum size} 60 -740 0 0 0.2 0.2 {}
C {pfet.sym} 0 -700 0 0 {name=Ntb[0..15]p model=pmos_lvt nfin=1}
C {lab_pin.sym} 20 -730 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -20 -700 0 0 {name=l34 lab=therm[0..15]}
C {lab_pin.sym} 20 -670 0 1 {name=l35 lab=thermb[0..15]}
C {lab_pin.sym} 20 -700 0 1 {name=l36 lab=vdd}
C {nfet.sym} 400 -700 0 0 {name=Ntb[0..15]n model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 -730 0 1 {name=l37 lab=thermb[0..15]}
C {lab_pin.sym} 380 -700 0 0 {name=l38 lab=therm[0..15]}
C {lab_pin.sym} 420 -670 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 420 -700 0 1 {name=l40 lab=vss}
T {one pair per unit and slot, so every active pair runs at the same density} 60 -560 0 0 0.2 0.2 {}
C {nfet.sym} 0 -520 0 0 {name=Npa[0..15] model=nmos_slvt nfin=8}
C {lab_pin.sym} 20 -550 0 1 {name=l41 lab=outn}
C {lab_pin.sym} -20 -520 0 0 {name=l42 lab=gap}
C {lab_pin.sym} 20 -490 0 1 {name=l43 lab=ca[0..15]}
C {lab_pin.sym} 20 -520 0 1 {name=l44 lab=vss}
C {nfet.sym} 300 -520 0 0 {name=Nna[0..15] model=nmos_slvt nfin=8}
C {lab_pin.sym} 320 -550 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 280 -520 0 0 {name=l46 lab=gan}
C {lab_pin.sym} 320 -490 0 1 {name=l47 lab=ca[0..15]}
C {lab_pin.sym} 320 -520 0 1 {name=l48 lab=vss}
C {nfet.sym} 600 -520 0 0 {name=Npb[0..15] model=nmos_slvt nfin=8}
C {lab_pin.sym} 620 -550 0 1 {name=l49 lab=outn}
C {lab_pin.sym} 580 -520 0 0 {name=l50 lab=gbp}
C {lab_pin.sym} 620 -490 0 1 {name=l51 lab=cb[0..15]}
C {lab_pin.sym} 620 -520 0 1 {name=l52 lab=vss}
C {nfet.sym} 900 -520 0 0 {name=Nnb[0..15] model=nmos_slvt nfin=8}
C {lab_pin.sym} 920 -550 0 1 {name=l53 lab=outp}
C {lab_pin.sym} 880 -520 0 0 {name=l54 lab=gbn}
C {lab_pin.sym} 920 -490 0 1 {name=l55 lab=cb[0..15]}
C {lab_pin.sym} 920 -520 0 1 {name=l56 lab=vss}
T {slvt, 6 fins drop 0.11 V and leave the tail 0.21 V at tt} 60 -420 0 0 0.2 0.2 {}
C {nfet.sym} 0 -380 0 0 {name=Nsa[0..15] model=nmos_slvt nfin=6}
C {lab_pin.sym} 20 -410 0 1 {name=l57 lab=ca[0..15]}
C {lab_pin.sym} -20 -380 0 0 {name=l58 lab=thermb[0..15]}
C {lab_pin.sym} 20 -350 0 1 {name=l59 lab=x[0..15]}
C {lab_pin.sym} 20 -380 0 1 {name=l60 lab=vss}
T {steers the unit to slot b, as Nsa} 660 -420 0 0 0.2 0.2 {}
C {nfet.sym} 600 -380 0 0 {name=Nsb[0..15] model=nmos_slvt nfin=6}
C {lab_pin.sym} 620 -410 0 1 {name=l61 lab=cb[0..15]}
C {lab_pin.sym} 580 -380 0 0 {name=l62 lab=therm[0..15]}
C {lab_pin.sym} 620 -350 0 1 {name=l63 lab=x[0..15]}
C {lab_pin.sym} 620 -380 0 1 {name=l64 lab=vss}
T {10 uA a fin, 1/16 of the interpolator, 92 uA at tt} 60 -280 0 0 0.2 0.2 {}
C {nfet.sym} 0 -240 0 0 {name=Ntail[0..15] model=nmos_lvt nfin=10}
C {lab_pin.sym} 20 -270 0 1 {name=l65 lab=x[0..15]}
C {lab_pin.sym} -20 -240 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 20 -210 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 -240 0 1 {name=l68 lab=vss}
