v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {up to about 20 code units in all (sum of |code|) the pmos sources carry a fixed current and the sink takes whatever the taps leave, so the load conductance does not move with the codes} -460 -620 0 0 0.25 0.25 {}
T {above that the sink is empty and the booster lowers vpb, so the sources follow the taps up to 60 units with y held about 50 mV lower. the sources' conductance grows with their current, so the gain falls with the code sum there} -460 -590 0 0 0.25 0.25 {}
T {5 kohm a side. the sources sit in triode and give most of the load conductance, 3.8 mS a side at tt} -360 -480 0 0 0.2 0.2 {}
T {7.15 times the reference gives 1.8 mA at tt, enough for 20 code units, the aux pair, the negative capacitance pair and some sink current} -120 -425 0 0 0.2 0.2 {}
T {matches Nlp} 120 -425 0 0 0.2 0.2 {}
T {reference diode, 52 fins, whose mismatch and that of Npt move the source current and so the gain more than any other device} 360 -425 0 0 0.2 0.2 {}
T {310 uA reference at tt} 360 -285 0 0 0.2 0.2 {}
T {ratios of vdd set y near 0.54 V and the booster 48 mV below it, because the sources then give their extra current at a lower conductance than they would at 0.54 V} 660 -510 0 0 0.2 0.2 {}
T {sink servo, a mirror-loaded pair and a pmos second stage with a gain near 100} -440 -230 0 0 0.25 0.25 {}
T {32 fins a side, 5 mV sigma of offset} -400 -105 0 0 0.2 0.2 {}
T {matches Ns1} -160 -105 0 0 0.2 0.2 {}
T {mirror load} -400 -245 0 0 0.2 0.2 {}
T {matches Ns3} -160 -245 0 0 0.2 0.2 {}
T {20 uA tail} -400 35 0 0 0.2 0.2 {}
T {same density as Ns3, so the first stage sits at zero systematic offset} 80 -245 0 0 0.2 0.2 {}
T {20 uA load} 80 -105 0 0 0.2 0.2 {}
T {miller compensation, with Rz a 3-step code change settles in about 1.5 ns without ringing} 360 -230 0 0 0.2 0.2 {}
T {above 1/gm of Ns5, so the miller zero moves into the left half plane} 480 -230 0 0 0.2 0.2 {}
T {sink, about 0.42 mA a side at the flattest code at tt and 1.5 mA with every code at 0} 80 35 0 0 0.2 0.2 {}
T {matches Nsp} 320 35 0 0 0.2 0.2 {}
T {the booster servo engages only when y falls 48 mV below its target} 600 -230 0 0 0.25 0.25 {}
T {32 fins a side, 5 mV sigma of offset} 620 -105 0 0 0.2 0.2 {}
T {matches Nb1} 860 -105 0 0 0.2 0.2 {}
T {mirror load} 620 -245 0 0 0.2 0.2 {}
T {matches Nb3} 860 -245 0 0 0.2 0.2 {}
T {20 uA tail} 620 35 0 0 0.2 0.2 {}
T {dominant pole of the booster loop} 1140 -230 0 0 0.2 0.2 {}
T {booster current} 860 35 0 0 0.2 0.2 {}
T {8 fins, so Nbv carries 8 times the booster current} 1100 35 0 0 0.2 0.2 {}
T {pulls the sources' reference diode down, so each source moves 7.15 times as much and the booster adds no device on y} 1340 35 0 0 0.2 0.2 {}
T {negative capacitance: a cross-coupled pair with a capacitor between its sources cancels part of the capacitance on y up to about gm/(2 Cnc) and adds negative conductance above it} 1400 -620 0 0 0.25 0.25 {}
T {slvt, 24 fins at 5 uA a fin put gm/(2 Cnc) near 16 GHz} 1420 -425 0 0 0.2 0.2 {}
T {matches Nxp} 1660 -425 0 0 0.2 0.2 {}
T {sized with Nxp so the flattest code stays below 0 dB at 8 GHz, and larger values peak} 1540 -285 0 0 0.2 0.2 {}
T {115 uA tail at tt, what the strongest code leaves of the source current} 1420 -145 0 0 0.2 0.2 {}
T {matches Nxtp} 1660 -145 0 0 0.2 0.2 {}
C {iopin.sym} -700 -400 0 0 {name=p1 lab=yp}
C {iopin.sym} -700 -360 0 0 {name=p2 lab=yn}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=vbn}
C {iopin.sym} -700 -280 0 0 {name=p4 lab=vdd}
C {iopin.sym} -700 -240 0 0 {name=p5 lab=vss}
C {res.sym} -380 -470 0 0 {name=Rp m=1 value="\{5k*rfac\}"}
C {lab_pin.sym} -380 -500 0 0 {name=l1 lab=yp}
C {lab_pin.sym} -380 -440 0 0 {name=l2 lab=ycm}
C {res.sym} -380 -330 0 0 {name=Rn m=1 value="\{5k*rfac\}"}
C {lab_pin.sym} -380 -360 0 0 {name=l3 lab=yn}
C {lab_pin.sym} -380 -300 0 0 {name=l4 lab=ycm}
C {pfet.sym} -100 -470 0 0 {name=Nlp model=pmos_lvt nfin=372}
C {lab_pin.sym} -80 -440 0 1 {name=l5 lab=yp}
C {lab_pin.sym} -120 -470 0 0 {name=l6 lab=vpb}
C {lab_pin.sym} -80 -500 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} -80 -470 0 1 {name=l8 lab=vdd}
C {pfet.sym} 140 -470 0 0 {name=Nln model=pmos_lvt nfin=372}
C {lab_pin.sym} 160 -440 0 1 {name=l9 lab=yn}
C {lab_pin.sym} 120 -470 0 0 {name=l10 lab=vpb}
C {lab_pin.sym} 160 -500 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 160 -470 0 1 {name=l12 lab=vdd}
C {pfet.sym} 380 -470 0 0 {name=Npd model=pmos_lvt nfin=52}
C {lab_pin.sym} 400 -440 0 1 {name=l13 lab=vpb}
C {lab_pin.sym} 360 -470 0 0 {name=l14 lab=vpb}
C {lab_pin.sym} 400 -500 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 400 -470 0 1 {name=l16 lab=vdd}
C {nfet.sym} 380 -330 0 0 {name=Npt model=nmos_lvt nfin=32}
C {lab_pin.sym} 400 -360 0 1 {name=l17 lab=vpb}
C {lab_pin.sym} 360 -330 0 0 {name=l18 lab=vbc}
C {lab_pin.sym} 400 -300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 400 -330 0 1 {name=l20 lab=vss}
C {res.sym} 640 -500 0 0 {name=Rt m=1 value="\{34k*rfac\}"}
C {lab_pin.sym} 640 -530 0 0 {name=l21 lab=vdd}
C {lab_pin.sym} 640 -470 0 0 {name=l22 lab=vref}
C {res.sym} 640 -420 0 0 {name=Rm m=1 value="\{10k*rfac\}"}
C {lab_pin.sym} 640 -450 0 0 {name=l23 lab=vref}
C {lab_pin.sym} 640 -390 0 0 {name=l24 lab=vrefb}
C {res.sym} 640 -340 0 0 {name=Rb m=1 value="\{102k*rfac\}"}
C {lab_pin.sym} 640 -370 0 0 {name=l25 lab=vrefb}
C {lab_pin.sym} 640 -310 0 0 {name=l26 lab=vss}
C {nfet.sym} -380 -150 0 0 {name=Ns1 model=nmos_lvt nfin=32}
C {lab_pin.sym} -360 -180 0 1 {name=l27 lab=sd}
C {lab_pin.sym} -400 -150 0 0 {name=l28 lab=vref}
C {lab_pin.sym} -360 -120 0 1 {name=l29 lab=st}
C {lab_pin.sym} -360 -150 0 1 {name=l30 lab=vss}
C {nfet.sym} -140 -150 0 0 {name=Ns2 model=nmos_lvt nfin=32}
C {lab_pin.sym} -120 -180 0 1 {name=l31 lab=so}
C {lab_pin.sym} -160 -150 0 0 {name=l32 lab=ycm}
C {lab_pin.sym} -120 -120 0 1 {name=l33 lab=st}
C {lab_pin.sym} -120 -150 0 1 {name=l34 lab=vss}
C {pfet.sym} -380 -290 0 0 {name=Ns3 model=pmos_lvt nfin=8}
C {lab_pin.sym} -360 -260 0 1 {name=l35 lab=sd}
C {lab_pin.sym} -400 -290 0 0 {name=l36 lab=sd}
C {lab_pin.sym} -360 -320 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} -360 -290 0 1 {name=l38 lab=vdd}
C {pfet.sym} -140 -290 0 0 {name=Ns4 model=pmos_lvt nfin=8}
C {lab_pin.sym} -120 -260 0 1 {name=l39 lab=so}
C {lab_pin.sym} -160 -290 0 0 {name=l40 lab=sd}
C {lab_pin.sym} -120 -320 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -120 -290 0 1 {name=l42 lab=vdd}
C {nfet.sym} -380 -10 0 0 {name=Nst model=nmos_lvt nfin=2}
C {lab_pin.sym} -360 -40 0 1 {name=l43 lab=st}
C {lab_pin.sym} -400 -10 0 0 {name=l44 lab=vbc}
C {lab_pin.sym} -360 20 0 1 {name=l45 lab=vss}
C {lab_pin.sym} -360 -10 0 1 {name=l46 lab=vss}
C {pfet.sym} 100 -290 0 0 {name=Ns5 model=pmos_lvt nfin=16}
C {lab_pin.sym} 120 -260 0 1 {name=l47 lab=vs}
C {lab_pin.sym} 80 -290 0 0 {name=l48 lab=so}
C {lab_pin.sym} 120 -320 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 120 -290 0 1 {name=l50 lab=vdd}
C {nfet.sym} 100 -150 0 0 {name=Ns6 model=nmos_lvt nfin=2}
C {lab_pin.sym} 120 -180 0 1 {name=l51 lab=vs}
C {lab_pin.sym} 80 -150 0 0 {name=l52 lab=vbc}
C {lab_pin.sym} 120 -120 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 120 -150 0 1 {name=l54 lab=vss}
C {capa.sym} 340 -220 0 0 {name=Cs m=1 value="\{100f*cfac\}"}
C {lab_pin.sym} 340 -250 0 0 {name=l55 lab=vs}
C {lab_pin.sym} 340 -190 0 0 {name=l56 lab=sz}
C {res.sym} 460 -220 0 0 {name=Rz m=1 value="\{10k*rfac\}"}
C {lab_pin.sym} 460 -250 0 0 {name=l57 lab=sz}
C {lab_pin.sym} 460 -190 0 0 {name=l58 lab=so}
C {nfet.sym} 100 -10 0 0 {name=Nsp model=nmos_lvt nfin=60}
C {lab_pin.sym} 120 -40 0 1 {name=l59 lab=yp}
C {lab_pin.sym} 80 -10 0 0 {name=l60 lab=vs}
C {lab_pin.sym} 120 20 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 120 -10 0 1 {name=l62 lab=vss}
C {nfet.sym} 340 -10 0 0 {name=Nsn model=nmos_lvt nfin=60}
C {lab_pin.sym} 360 -40 0 1 {name=l63 lab=yn}
C {lab_pin.sym} 320 -10 0 0 {name=l64 lab=vs}
C {lab_pin.sym} 360 20 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 360 -10 0 1 {name=l66 lab=vss}
C {nfet.sym} 640 -150 0 0 {name=Nb1 model=nmos_lvt nfin=32}
C {lab_pin.sym} 660 -180 0 1 {name=l67 lab=bd}
C {lab_pin.sym} 620 -150 0 0 {name=l68 lab=ycm}
C {lab_pin.sym} 660 -120 0 1 {name=l69 lab=bt}
C {lab_pin.sym} 660 -150 0 1 {name=l70 lab=vss}
C {nfet.sym} 880 -150 0 0 {name=Nb2 model=nmos_lvt nfin=32}
C {lab_pin.sym} 900 -180 0 1 {name=l71 lab=vb}
C {lab_pin.sym} 860 -150 0 0 {name=l72 lab=vrefb}
C {lab_pin.sym} 900 -120 0 1 {name=l73 lab=bt}
C {lab_pin.sym} 900 -150 0 1 {name=l74 lab=vss}
C {pfet.sym} 640 -290 0 0 {name=Nb3 model=pmos_lvt nfin=8}
C {lab_pin.sym} 660 -260 0 1 {name=l75 lab=bd}
C {lab_pin.sym} 620 -290 0 0 {name=l76 lab=bd}
C {lab_pin.sym} 660 -320 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 660 -290 0 1 {name=l78 lab=vdd}
C {pfet.sym} 880 -290 0 0 {name=Nb4 model=pmos_lvt nfin=8}
C {lab_pin.sym} 900 -260 0 1 {name=l79 lab=vb}
C {lab_pin.sym} 860 -290 0 0 {name=l80 lab=bd}
C {lab_pin.sym} 900 -320 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 900 -290 0 1 {name=l82 lab=vdd}
C {nfet.sym} 640 -10 0 0 {name=Nbt model=nmos_lvt nfin=2}
C {lab_pin.sym} 660 -40 0 1 {name=l83 lab=bt}
C {lab_pin.sym} 620 -10 0 0 {name=l84 lab=vbc}
C {lab_pin.sym} 660 20 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 660 -10 0 1 {name=l86 lab=vss}
C {capa.sym} 1120 -220 0 0 {name=Cb m=1 value="\{100f*cfac\}"}
C {lab_pin.sym} 1120 -250 0 0 {name=l87 lab=vdd}
C {lab_pin.sym} 1120 -190 0 0 {name=l88 lab=vb}
C {pfet.sym} 880 -10 0 0 {name=Nbx model=pmos_lvt nfin=32}
C {lab_pin.sym} 900 20 0 1 {name=l89 lab=bm}
C {lab_pin.sym} 860 -10 0 0 {name=l90 lab=vb}
C {lab_pin.sym} 900 -40 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 900 -10 0 1 {name=l92 lab=vdd}
C {nfet.sym} 1120 -10 0 0 {name=Nbd model=nmos_lvt nfin=8}
C {lab_pin.sym} 1140 -40 0 1 {name=l93 lab=bm}
C {lab_pin.sym} 1100 -10 0 0 {name=l94 lab=bm}
C {lab_pin.sym} 1140 20 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1140 -10 0 1 {name=l96 lab=vss}
C {nfet.sym} 1360 -10 0 0 {name=Nbv model=nmos_lvt nfin=64}
C {lab_pin.sym} 1380 -40 0 1 {name=l125 lab=vpb}
C {lab_pin.sym} 1340 -10 0 0 {name=l126 lab=bm}
C {lab_pin.sym} 1380 20 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1380 -10 0 1 {name=l128 lab=vss}
C {nfet.sym} 1440 -470 0 0 {name=Nxp model=nmos_slvt nfin=24}
C {lab_pin.sym} 1460 -500 0 1 {name=l97 lab=yp}
C {lab_pin.sym} 1420 -470 0 0 {name=l98 lab=yn}
C {lab_pin.sym} 1460 -440 0 1 {name=l99 lab=xsp}
C {lab_pin.sym} 1460 -470 0 1 {name=l100 lab=vss}
C {nfet.sym} 1680 -470 0 0 {name=Nxn model=nmos_slvt nfin=24}
C {lab_pin.sym} 1700 -500 0 1 {name=l101 lab=yn}
C {lab_pin.sym} 1660 -470 0 0 {name=l102 lab=yp}
C {lab_pin.sym} 1700 -440 0 1 {name=l103 lab=xsn}
C {lab_pin.sym} 1700 -470 0 1 {name=l104 lab=vss}
C {capa.sym} 1560 -330 0 0 {name=Cnc m=1 value="\{8f*cfac\}"}
C {lab_pin.sym} 1560 -360 0 0 {name=l105 lab=xsp}
C {lab_pin.sym} 1560 -300 0 0 {name=l106 lab=xsn}
C {nfet.sym} 1440 -190 0 0 {name=Nxtp model=nmos_lvt nfin=12}
C {lab_pin.sym} 1460 -220 0 1 {name=l107 lab=xsp}
C {lab_pin.sym} 1420 -190 0 0 {name=l108 lab=vbc}
C {lab_pin.sym} 1460 -160 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1460 -190 0 1 {name=l110 lab=vss}
C {nfet.sym} 1680 -190 0 0 {name=Nxtn model=nmos_lvt nfin=12}
C {lab_pin.sym} 1700 -220 0 1 {name=l111 lab=xsn}
C {lab_pin.sym} 1660 -190 0 0 {name=l112 lab=vbc}
C {lab_pin.sym} 1700 -160 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1700 -190 0 1 {name=l114 lab=vss}
T {load reference} -440 120 0 0 0.25 0.25 {}
T {every tail here takes vbc from the same law as the taps' own references, so the sources track the taps' current and the sink keeps its share at every corner} -440 150 0 0 0.2 0.2 {}
C {res.sym} -380 290 0 0 {name=Rref m=1 value="\{1.9k*rfac\}"}
C {lab_pin.sym} -380 260 0 0 {name=l115 lab=vdd}
C {lab_pin.sym} -380 320 0 0 {name=l116 lab=vbd}
T {as a tap's unit tail} -200 245 0 0 0.2 0.2 {}
C {nfet.sym} -180 290 0 0 {name=Nref model=nmos_lvt nfin=16}
C {lab_pin.sym} -160 260 0 1 {name=l117 lab=vbd}
C {lab_pin.sym} -200 290 0 0 {name=l118 lab=vbd}
C {lab_pin.sym} -160 320 0 1 {name=l119 lab=vss}
C {lab_pin.sym} -160 290 0 1 {name=l120 lab=vss}
C {res.sym} 20 290 0 0 {name=Rfilter m=1 value="\{2k*rfac\}"}
C {lab_pin.sym} 20 260 0 0 {name=l121 lab=vbd}
C {lab_pin.sym} 20 320 0 0 {name=l122 lab=vbc}
C {capa.sym} 160 290 0 0 {name=Cfilter m=1 value="\{2p*cfac\}"}
C {lab_pin.sym} 160 260 0 0 {name=l123 lab=vbc}
C {lab_pin.sym} 160 320 0 0 {name=l124 lab=vss}
