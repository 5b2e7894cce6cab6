v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each bit is its own cross-quad with its own tail, so every active pair runs at the same density and the weight is linear in the code} -460 -560 0 0 0.25 0.25 {}
T {pair A (Na) adds the input in phase with y and pair B (Nb) inverted, and sign = 1 selects B} -460 -530 0 0 0.25 0.25 {}
T {sign inverter, drives static gates only} -440 -155 0 0 0.2 0.2 {}
T {sign inverter} -440 -15 0 0 0.2 0.2 {}
T {bit 0, 1 unit of 160 uA} -140 -470 0 0 0.25 0.25 {}
T {12 fins a unit at 6.7 uA a fin, lvt so that idle pairs stay off when x sits above y} -120 -355 0 0 0.2 0.2 {}
T {matches Nap} 120 -355 0 0 0.2 0.2 {}
T {matches Nap} -120 -215 0 0 0.2 0.2 {}
T {matches Nap} 120 -215 0 0 0.2 0.2 {}
T {four fins per tail fin hold the drop near 12 mV} -120 -75 0 0 0.2 0.2 {}
T {matches Nsa} 120 -75 0 0 0.2 0.2 {}
T {bit switch, sized like the sign switches} -120 65 0 0 0.2 0.2 {}
T {standard tail, 16 fins at 10 uA a fin} 120 65 0 0 0.2 0.2 {}
T {bit 1, 2 units of 160 uA} 380 -470 0 0 0.25 0.25 {}
T {12 fins a unit at 6.7 uA a fin, lvt so that idle pairs stay off when x sits above y} 400 -355 0 0 0.2 0.2 {}
T {matches Nap} 640 -355 0 0 0.2 0.2 {}
T {matches Nap} 400 -215 0 0 0.2 0.2 {}
T {matches Nap} 640 -215 0 0 0.2 0.2 {}
T {four fins per tail fin hold the drop near 12 mV} 400 -75 0 0 0.2 0.2 {}
T {matches Nsa} 640 -75 0 0 0.2 0.2 {}
T {bit switch, sized like the sign switches} 400 65 0 0 0.2 0.2 {}
T {standard tail, 32 fins at 10 uA a fin} 640 65 0 0 0.2 0.2 {}
T {bit 2, 4 units of 160 uA} 900 -470 0 0 0.25 0.25 {}
T {12 fins a unit at 6.7 uA a fin, lvt so that idle pairs stay off when x sits above y} 920 -355 0 0 0.2 0.2 {}
T {matches Nap} 1160 -355 0 0 0.2 0.2 {}
T {matches Nap} 920 -215 0 0 0.2 0.2 {}
T {matches Nap} 1160 -215 0 0 0.2 0.2 {}
T {four fins per tail fin hold the drop near 12 mV} 920 -75 0 0 0.2 0.2 {}
T {matches Nsa} 1160 -75 0 0 0.2 0.2 {}
T {bit switch, sized like the sign switches} 920 65 0 0 0.2 0.2 {}
T {standard tail, 64 fins at 10 uA a fin} 1160 65 0 0 0.2 0.2 {}
T {bit 3, 8 units of 160 uA} 1420 -470 0 0 0.25 0.25 {}
T {12 fins a unit at 6.7 uA a fin, lvt so that idle pairs stay off when x sits above y} 1440 -355 0 0 0.2 0.2 {}
T {matches Nap} 1680 -355 0 0 0.2 0.2 {}
T {matches Nap} 1440 -215 0 0 0.2 0.2 {}
T {matches Nap} 1680 -215 0 0 0.2 0.2 {}
T {four fins per tail fin hold the drop near 12 mV} 1440 -75 0 0 0.2 0.2 {}
T {matches Nsa} 1680 -75 0 0 0.2 0.2 {}
T {bit switch, sized like the sign switches} 1440 65 0 0 0.2 0.2 {}
T {standard tail, 128 fins at 10 uA a fin} 1680 65 0 0 0.2 0.2 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=b0}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=b1}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=b2}
C {ipin.sym} -700 -200 0 0 {name=p6 lab=b3}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=sign}
C {opin.sym} -700 -120 0 0 {name=p8 lab=outp}
C {opin.sym} -700 -80 0 0 {name=p9 lab=outn}
C {ipin.sym} -700 -40 0 0 {name=p10 lab=vbn}
C {iopin.sym} -700 0 0 0 {name=p11 lab=vdd}
C {iopin.sym} -700 40 0 0 {name=p12 lab=vss}
C {pfet.sym} -420 -200 0 0 {name=Ninvp model=pmos_lvt nfin=1}
C {lab_pin.sym} -400 -170 0 1 {name=l1 lab=signb}
C {lab_pin.sym} -440 -200 0 0 {name=l2 lab=sign}
C {lab_pin.sym} -400 -230 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -400 -200 0 1 {name=l4 lab=vdd}
C {nfet.sym} -420 -60 0 0 {name=Ninvn model=nmos_lvt nfin=1}
C {lab_pin.sym} -400 -90 0 1 {name=l5 lab=signb}
C {lab_pin.sym} -440 -60 0 0 {name=l6 lab=sign}
C {lab_pin.sym} -400 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -400 -60 0 1 {name=l8 lab=vss}
C {nfet.sym} -100 -400 0 0 {name=Nap0 model=nmos_lvt nfin=12}
C {lab_pin.sym} -80 -430 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -120 -400 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -80 -370 0 1 {name=l11 lab=sa0}
C {lab_pin.sym} -80 -400 0 1 {name=l12 lab=vss}
C {nfet.sym} 140 -400 0 0 {name=Nan0 model=nmos_lvt nfin=12}
C {lab_pin.sym} 160 -430 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 120 -400 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 160 -370 0 1 {name=l15 lab=sa0}
C {lab_pin.sym} 160 -400 0 1 {name=l16 lab=vss}
C {nfet.sym} -100 -260 0 0 {name=Nbp0 model=nmos_lvt nfin=12}
C {lab_pin.sym} -80 -290 0 1 {name=l17 lab=outp}
C {lab_pin.sym} -120 -260 0 0 {name=l18 lab=inp}
C {lab_pin.sym} -80 -230 0 1 {name=l19 lab=sb0}
C {lab_pin.sym} -80 -260 0 1 {name=l20 lab=vss}
C {nfet.sym} 140 -260 0 0 {name=Nbn0 model=nmos_lvt nfin=12}
C {lab_pin.sym} 160 -290 0 1 {name=l21 lab=outn}
C {lab_pin.sym} 120 -260 0 0 {name=l22 lab=inn}
C {lab_pin.sym} 160 -230 0 1 {name=l23 lab=sb0}
C {lab_pin.sym} 160 -260 0 1 {name=l24 lab=vss}
C {nfet.sym} -100 -120 0 0 {name=Nsa0 model=nmos_slvt nfin=64}
C {lab_pin.sym} -80 -150 0 1 {name=l25 lab=sa0}
C {lab_pin.sym} -120 -120 0 0 {name=l26 lab=signb}
C {lab_pin.sym} -80 -90 0 1 {name=l27 lab=m0}
C {lab_pin.sym} -80 -120 0 1 {name=l28 lab=vss}
C {nfet.sym} 140 -120 0 0 {name=Nsb0 model=nmos_slvt nfin=64}
C {lab_pin.sym} 160 -150 0 1 {name=l29 lab=sb0}
C {lab_pin.sym} 120 -120 0 0 {name=l30 lab=sign}
C {lab_pin.sym} 160 -90 0 1 {name=l31 lab=m0}
C {lab_pin.sym} 160 -120 0 1 {name=l32 lab=vss}
C {nfet.sym} -100 20 0 0 {name=Nbit0 model=nmos_slvt nfin=64}
C {lab_pin.sym} -80 -10 0 1 {name=l33 lab=m0}
C {lab_pin.sym} -120 20 0 0 {name=l34 lab=b0}
C {lab_pin.sym} -80 50 0 1 {name=l35 lab=t0}
C {lab_pin.sym} -80 20 0 1 {name=l36 lab=vss}
C {nfet.sym} 140 20 0 0 {name=Ntail0 model=nmos_lvt nfin=16}
C {lab_pin.sym} 160 -10 0 1 {name=l37 lab=t0}
C {lab_pin.sym} 120 20 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 160 50 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 160 20 0 1 {name=l40 lab=vss}
C {nfet.sym} 420 -400 0 0 {name=Nap1 model=nmos_lvt nfin=24}
C {lab_pin.sym} 440 -430 0 1 {name=l41 lab=outn}
C {lab_pin.sym} 400 -400 0 0 {name=l42 lab=inp}
C {lab_pin.sym} 440 -370 0 1 {name=l43 lab=sa1}
C {lab_pin.sym} 440 -400 0 1 {name=l44 lab=vss}
C {nfet.sym} 660 -400 0 0 {name=Nan1 model=nmos_lvt nfin=24}
C {lab_pin.sym} 680 -430 0 1 {name=l45 lab=outp}
C {lab_pin.sym} 640 -400 0 0 {name=l46 lab=inn}
C {lab_pin.sym} 680 -370 0 1 {name=l47 lab=sa1}
C {lab_pin.sym} 680 -400 0 1 {name=l48 lab=vss}
C {nfet.sym} 420 -260 0 0 {name=Nbp1 model=nmos_lvt nfin=24}
C {lab_pin.sym} 440 -290 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 400 -260 0 0 {name=l50 lab=inp}
C {lab_pin.sym} 440 -230 0 1 {name=l51 lab=sb1}
C {lab_pin.sym} 440 -260 0 1 {name=l52 lab=vss}
C {nfet.sym} 660 -260 0 0 {name=Nbn1 model=nmos_lvt nfin=24}
C {lab_pin.sym} 680 -290 0 1 {name=l53 lab=outn}
C {lab_pin.sym} 640 -260 0 0 {name=l54 lab=inn}
C {lab_pin.sym} 680 -230 0 1 {name=l55 lab=sb1}
C {lab_pin.sym} 680 -260 0 1 {name=l56 lab=vss}
C {nfet.sym} 420 -120 0 0 {name=Nsa1 model=nmos_slvt nfin=128}
C {lab_pin.sym} 440 -150 0 1 {name=l57 lab=sa1}
C {lab_pin.sym} 400 -120 0 0 {name=l58 lab=signb}
C {lab_pin.sym} 440 -90 0 1 {name=l59 lab=m1}
C {lab_pin.sym} 440 -120 0 1 {name=l60 lab=vss}
C {nfet.sym} 660 -120 0 0 {name=Nsb1 model=nmos_slvt nfin=128}
C {lab_pin.sym} 680 -150 0 1 {name=l61 lab=sb1}
C {lab_pin.sym} 640 -120 0 0 {name=l62 lab=sign}
C {lab_pin.sym} 680 -90 0 1 {name=l63 lab=m1}
C {lab_pin.sym} 680 -120 0 1 {name=l64 lab=vss}
C {nfet.sym} 420 20 0 0 {name=Nbit1 model=nmos_slvt nfin=128}
C {lab_pin.sym} 440 -10 0 1 {name=l65 lab=m1}
C {lab_pin.sym} 400 20 0 0 {name=l66 lab=b1}
C {lab_pin.sym} 440 50 0 1 {name=l67 lab=t1}
C {lab_pin.sym} 440 20 0 1 {name=l68 lab=vss}
C {nfet.sym} 660 20 0 0 {name=Ntail1 model=nmos_lvt nfin=32}
C {lab_pin.sym} 680 -10 0 1 {name=l69 lab=t1}
C {lab_pin.sym} 640 20 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 680 50 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 680 20 0 1 {name=l72 lab=vss}
C {nfet.sym} 940 -400 0 0 {name=Nap2 model=nmos_lvt nfin=48}
C {lab_pin.sym} 960 -430 0 1 {name=l73 lab=outn}
C {lab_pin.sym} 920 -400 0 0 {name=l74 lab=inp}
C {lab_pin.sym} 960 -370 0 1 {name=l75 lab=sa2}
C {lab_pin.sym} 960 -400 0 1 {name=l76 lab=vss}
C {nfet.sym} 1180 -400 0 0 {name=Nan2 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1200 -430 0 1 {name=l77 lab=outp}
C {lab_pin.sym} 1160 -400 0 0 {name=l78 lab=inn}
C {lab_pin.sym} 1200 -370 0 1 {name=l79 lab=sa2}
C {lab_pin.sym} 1200 -400 0 1 {name=l80 lab=vss}
C {nfet.sym} 940 -260 0 0 {name=Nbp2 model=nmos_lvt nfin=48}
C {lab_pin.sym} 960 -290 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 920 -260 0 0 {name=l82 lab=inp}
C {lab_pin.sym} 960 -230 0 1 {name=l83 lab=sb2}
C {lab_pin.sym} 960 -260 0 1 {name=l84 lab=vss}
C {nfet.sym} 1180 -260 0 0 {name=Nbn2 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1200 -290 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 1160 -260 0 0 {name=l86 lab=inn}
C {lab_pin.sym} 1200 -230 0 1 {name=l87 lab=sb2}
C {lab_pin.sym} 1200 -260 0 1 {name=l88 lab=vss}
C {nfet.sym} 940 -120 0 0 {name=Nsa2 model=nmos_slvt nfin=256}
C {lab_pin.sym} 960 -150 0 1 {name=l89 lab=sa2}
C {lab_pin.sym} 920 -120 0 0 {name=l90 lab=signb}
C {lab_pin.sym} 960 -90 0 1 {name=l91 lab=m2}
C {lab_pin.sym} 960 -120 0 1 {name=l92 lab=vss}
C {nfet.sym} 1180 -120 0 0 {name=Nsb2 model=nmos_slvt nfin=256}
C {lab_pin.sym} 1200 -150 0 1 {name=l93 lab=sb2}
C {lab_pin.sym} 1160 -120 0 0 {name=l94 lab=sign}
C {lab_pin.sym} 1200 -90 0 1 {name=l95 lab=m2}
C {lab_pin.sym} 1200 -120 0 1 {name=l96 lab=vss}
C {nfet.sym} 940 20 0 0 {name=Nbit2 model=nmos_slvt nfin=256}
C {lab_pin.sym} 960 -10 0 1 {name=l97 lab=m2}
C {lab_pin.sym} 920 20 0 0 {name=l98 lab=b2}
C {lab_pin.sym} 960 50 0 1 {name=l99 lab=t2}
C {lab_pin.sym} 960 20 0 1 {name=l100 lab=vss}
C {nfet.sym} 1180 20 0 0 {name=Ntail2 model=nmos_lvt nfin=64}
C {lab_pin.sym} 1200 -10 0 1 {name=l101 lab=t2}
C {lab_pin.sym} 1160 20 0 0 {name=l102 lab=vbn}
C {lab_pin.sym} 1200 50 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1200 20 0 1 {name=l104 lab=vss}
C {nfet.sym} 1460 -400 0 0 {name=Nap3 model=nmos_lvt nfin=96}
C {lab_pin.sym} 1480 -430 0 1 {name=l105 lab=outn}
C {lab_pin.sym} 1440 -400 0 0 {name=l106 lab=inp}
C {lab_pin.sym} 1480 -370 0 1 {name=l107 lab=sa3}
C {lab_pin.sym} 1480 -400 0 1 {name=l108 lab=vss}
C {nfet.sym} 1700 -400 0 0 {name=Nan3 model=nmos_lvt nfin=96}
C {lab_pin.sym} 1720 -430 0 1 {name=l109 lab=outp}
C {lab_pin.sym} 1680 -400 0 0 {name=l110 lab=inn}
C {lab_pin.sym} 1720 -370 0 1 {name=l111 lab=sa3}
C {lab_pin.sym} 1720 -400 0 1 {name=l112 lab=vss}
C {nfet.sym} 1460 -260 0 0 {name=Nbp3 model=nmos_lvt nfin=96}
C {lab_pin.sym} 1480 -290 0 1 {name=l113 lab=outp}
C {lab_pin.sym} 1440 -260 0 0 {name=l114 lab=inp}
C {lab_pin.sym} 1480 -230 0 1 {name=l115 lab=sb3}
C {lab_pin.sym} 1480 -260 0 1 {name=l116 lab=vss}
C {nfet.sym} 1700 -260 0 0 {name=Nbn3 model=nmos_lvt nfin=96}
C {lab_pin.sym} 1720 -290 0 1 {name=l117 lab=outn}
C {lab_pin.sym} 1680 -260 0 0 {name=l118 lab=inn}
C {lab_pin.sym} 1720 -230 0 1 {name=l119 lab=sb3}
C {lab_pin.sym} 1720 -260 0 1 {name=l120 lab=vss}
C {nfet.sym} 1460 -120 0 0 {name=Nsa3 model=nmos_slvt nfin=512}
C {lab_pin.sym} 1480 -150 0 1 {name=l121 lab=sa3}
C {lab_pin.sym} 1440 -120 0 0 {name=l122 lab=signb}
C {lab_pin.sym} 1480 -90 0 1 {name=l123 lab=m3}
C {lab_pin.sym} 1480 -120 0 1 {name=l124 lab=vss}
C {nfet.sym} 1700 -120 0 0 {name=Nsb3 model=nmos_slvt nfin=512}
C {lab_pin.sym} 1720 -150 0 1 {name=l125 lab=sb3}
C {lab_pin.sym} 1680 -120 0 0 {name=l126 lab=sign}
C {lab_pin.sym} 1720 -90 0 1 {name=l127 lab=m3}
C {lab_pin.sym} 1720 -120 0 1 {name=l128 lab=vss}
C {nfet.sym} 1460 20 0 0 {name=Nbit3 model=nmos_slvt nfin=512}
C {lab_pin.sym} 1480 -10 0 1 {name=l129 lab=m3}
C {lab_pin.sym} 1440 20 0 0 {name=l130 lab=b3}
C {lab_pin.sym} 1480 50 0 1 {name=l131 lab=t3}
C {lab_pin.sym} 1480 20 0 1 {name=l132 lab=vss}
C {nfet.sym} 1700 20 0 0 {name=Ntail3 model=nmos_lvt nfin=128}
C {lab_pin.sym} 1720 -10 0 1 {name=l133 lab=t3}
C {lab_pin.sym} 1680 20 0 0 {name=l134 lab=vbn}
C {lab_pin.sym} 1720 50 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 1720 20 0 1 {name=l136 lab=vss}
