v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the reference current is a fifth of vdd across Rref, so a step is set by a resistor ratio and vdd and not by the resistor spread} -1500 -620 0 0 0.25 0.25 {}
T {112k over 28k of vdd, 0.14 V at tt, 5 uA} -1500 -480 0 0 0.2 0.2 {}
T {7 kohm at 0.14 V, 20 uA} -1260 -480 0 0 0.2 0.2 {}
T {2-fin rvt input pair, whose sources sit far enough above the follower's gate to keep the output device in saturation.} -1500 -260 0 0 0.2 0.2 {}
T {10 uA tail from one standard fin} -1500 60 0 0 0.2 0.2 {}
T {slvt follower, 32 fins in weak inversion, so its gate stays low} -1000 -260 0 0 0.2 0.2 {}
T {100 fF is the loop's dominant pole} -1000 -100 0 0 0.2 0.2 {}
T {20 uA into a 2-fin diode, copied 1:2 into a 2-fin nmos diode, sets a local density of 5 uA a fin} -660 -620 0 0 0.25 0.25 {}
T {each bit steers its binary sink to refn when high and to refp when low, and the fixed 31-fin sink always loads refn, so refp - refn = 2 R code u with a common mode that never moves} -660 -590 0 0 0.25 0.25 {}
T {1026 ohm sets 9.68 mV a step and 300 mV at code 31, with units a little under 5 uA at their drain voltage, and a common mode near vdd - 150 mV, close to s} -660 -560 0 0 0.25 0.25 {}
T {switches match their sinks fin for fin, so every sink sees the same drain voltage} -660 -530 0 0 0.25 0.25 {}
T {the fixed sink has a switch held on, so it sees the same drain voltage as the bit sinks} 700 -530 0 0 0.2 0.2 {}
T {1-fin inverters make the low-side switch gates} -660 200 0 0 0.2 0.2 {}
T {no capacitor on the outputs, so the level takes the comparators' and the slicer copy's kickback as s takes theirs at the sampling instant} -180 -560 0 0 0.2 0.2 {}
C {ipin.sym} -900 -400 0 0 {name=p1 lab=mod0}
C {ipin.sym} -900 -360 0 0 {name=p2 lab=mod1}
C {ipin.sym} -900 -320 0 0 {name=p3 lab=mod2}
C {ipin.sym} -900 -280 0 0 {name=p4 lab=mod3}
C {ipin.sym} -900 -240 0 0 {name=p5 lab=mod4}
C {opin.sym} -900 -200 0 0 {name=p6 lab=refp}
C {opin.sym} -900 -160 0 0 {name=p7 lab=refn}
C {ipin.sym} -900 -120 0 0 {name=p8 lab=vbn}
C {iopin.sym} -900 -80 0 0 {name=p9 lab=vdd}
C {iopin.sym} -900 -40 0 0 {name=p10 lab=vss}
C {res.sym} -420 -460 0 0 {name=Rp m=1 value="\{1026*rfac\}"}
C {lab_pin.sym} -420 -490 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -420 -430 0 0 {name=l2 lab=refp}
C {res.sym} -300 -460 0 0 {name=Rn m=1 value="\{1026*rfac\}"}
C {lab_pin.sym} -300 -490 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -300 -430 0 0 {name=l4 lab=refn}
C {res.sym} -1460 -420 0 0 {name=Rt m=1 value="\{112k*rfac\}"}
C {lab_pin.sym} -1460 -450 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} -1460 -390 0 0 {name=l130 lab=vx}
C {res.sym} -1460 -340 0 0 {name=Rb m=1 value="\{28k*rfac\}"}
C {lab_pin.sym} -1460 -370 0 0 {name=l131 lab=vx}
C {lab_pin.sym} -1460 -310 0 0 {name=l132 lab=vss}
C {res.sym} -1220 -420 0 0 {name=Rref m=1 value="\{7k*rfac\}"}
C {lab_pin.sym} -1220 -450 0 0 {name=l133 lab=vr}
C {lab_pin.sym} -1220 -390 0 0 {name=l134 lab=vss}
C {nfet.sym} -1460 120 0 0 {name=Nt model=nmos_lvt nfin=1}
C {lab_pin.sym} -1440 90 0 1 {name=l135 lab=tb}
C {lab_pin.sym} -1480 120 0 0 {name=l136 lab=vbn}
C {lab_pin.sym} -1440 150 0 1 {name=l137 lab=vss}
C {lab_pin.sym} -1440 120 0 1 {name=l138 lab=vss}
C {pfet.sym} -1460 0 0 0 {name=Ntd model=pmos_lvt nfin=1}
C {lab_pin.sym} -1440 -30 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} -1480 0 0 0 {name=l140 lab=tb}
C {lab_pin.sym} -1440 30 0 1 {name=l141 lab=tb}
C {lab_pin.sym} -1440 0 0 1 {name=l142 lab=vdd}
C {pfet.sym} -1340 0 0 0 {name=Ntail model=pmos_lvt nfin=1}
C {lab_pin.sym} -1320 -30 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} -1360 0 0 0 {name=l144 lab=tb}
C {lab_pin.sym} -1320 30 0 1 {name=l145 lab=ot}
C {lab_pin.sym} -1320 0 0 1 {name=l146 lab=vdd}
C {pfet.sym} -1400 -200 0 0 {name=Nop1 model=pmos_rvt nfin=2}
C {lab_pin.sym} -1380 -230 0 1 {name=l147 lab=ot}
C {lab_pin.sym} -1420 -200 0 0 {name=l148 lab=vx}
C {lab_pin.sym} -1380 -170 0 1 {name=l149 lab=om}
C {lab_pin.sym} -1380 -200 0 1 {name=l150 lab=vdd}
C {pfet.sym} -1280 -200 0 0 {name=Nop2 model=pmos_rvt nfin=2}
C {lab_pin.sym} -1260 -230 0 1 {name=l151 lab=ot}
C {lab_pin.sym} -1300 -200 0 0 {name=l152 lab=vr}
C {lab_pin.sym} -1260 -170 0 1 {name=l153 lab=og}
C {lab_pin.sym} -1260 -200 0 1 {name=l154 lab=vdd}
T {matches Nop1} -1260 -260 0 0 0.2 0.2 {}
C {nfet.sym} -1400 -80 0 0 {name=Nml1 model=nmos_lvt nfin=2}
C {lab_pin.sym} -1380 -110 0 1 {name=l155 lab=om}
C {lab_pin.sym} -1420 -80 0 0 {name=l156 lab=om}
C {lab_pin.sym} -1380 -50 0 1 {name=l157 lab=vss}
C {lab_pin.sym} -1380 -80 0 1 {name=l158 lab=vss}
C {nfet.sym} -1280 -80 0 0 {name=Nml2 model=nmos_lvt nfin=2}
C {lab_pin.sym} -1260 -110 0 1 {name=l159 lab=og}
C {lab_pin.sym} -1300 -80 0 0 {name=l160 lab=om}
C {lab_pin.sym} -1260 -50 0 1 {name=l161 lab=vss}
C {lab_pin.sym} -1260 -80 0 1 {name=l162 lab=vss}
C {nfet.sym} -1000 -200 0 0 {name=Nr model=nmos_slvt nfin=32}
C {lab_pin.sym} -980 -230 0 1 {name=l5 lab=pb}
C {lab_pin.sym} -1020 -200 0 0 {name=l6 lab=og}
C {lab_pin.sym} -980 -170 0 1 {name=l7 lab=vr}
C {lab_pin.sym} -980 -200 0 1 {name=l8 lab=vss}
C {capa.sym} -900 -60 0 0 {name=Cc m=1 value="\{100f*cfac\}"}
C {lab_pin.sym} -900 -90 0 0 {name=l163 lab=og}
C {lab_pin.sym} -900 -30 0 0 {name=l164 lab=vss}
C {pfet.sym} -660 -200 0 0 {name=Npd model=pmos_lvt nfin=2}
C {lab_pin.sym} -640 -230 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} -680 -200 0 0 {name=l10 lab=pb}
C {lab_pin.sym} -640 -170 0 1 {name=l11 lab=pb}
C {lab_pin.sym} -640 -200 0 1 {name=l12 lab=vdd}
C {pfet.sym} -540 -200 0 0 {name=Npm model=pmos_lvt nfin=1}
C {lab_pin.sym} -520 -230 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} -560 -200 0 0 {name=l14 lab=pb}
C {lab_pin.sym} -520 -170 0 1 {name=l15 lab=vbd}
C {lab_pin.sym} -520 -200 0 1 {name=l16 lab=vdd}
C {nfet.sym} -540 -60 0 0 {name=Nbd model=nmos_lvt nfin=2}
C {lab_pin.sym} -520 -90 0 1 {name=l17 lab=vbd}
C {lab_pin.sym} -560 -60 0 0 {name=l18 lab=vbd}
C {lab_pin.sym} -520 -30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} -520 -60 0 1 {name=l20 lab=vss}
C {nfet.sym} -300 -300 0 0 {name=Nsn0 model=nmos_lvt nfin=1}
C {lab_pin.sym} -280 -330 0 1 {name=l21 lab=refn}
C {lab_pin.sym} -320 -300 0 0 {name=l22 lab=mod0}
C {lab_pin.sym} -280 -270 0 1 {name=l23 lab=t0}
C {lab_pin.sym} -280 -300 0 1 {name=l24 lab=vss}
C {nfet.sym} -420 -300 0 0 {name=Nsp0 model=nmos_lvt nfin=1}
C {lab_pin.sym} -400 -330 0 1 {name=l25 lab=refp}
C {lab_pin.sym} -440 -300 0 0 {name=l26 lab=modb0}
C {lab_pin.sym} -400 -270 0 1 {name=l27 lab=t0}
C {lab_pin.sym} -400 -300 0 1 {name=l28 lab=vss}
C {nfet.sym} -360 -160 0 0 {name=Nu0 model=nmos_lvt nfin=1}
C {lab_pin.sym} -340 -190 0 1 {name=l29 lab=t0}
C {lab_pin.sym} -380 -160 0 0 {name=l30 lab=vbd}
C {lab_pin.sym} -340 -130 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -340 -160 0 1 {name=l32 lab=vss}
C {nfet.sym} -60 -300 0 0 {name=Nsn1 model=nmos_lvt nfin=2}
C {lab_pin.sym} -40 -330 0 1 {name=l33 lab=refn}
C {lab_pin.sym} -80 -300 0 0 {name=l34 lab=mod1}
C {lab_pin.sym} -40 -270 0 1 {name=l35 lab=t1}
C {lab_pin.sym} -40 -300 0 1 {name=l36 lab=vss}
C {nfet.sym} -180 -300 0 0 {name=Nsp1 model=nmos_lvt nfin=2}
C {lab_pin.sym} -160 -330 0 1 {name=l37 lab=refp}
C {lab_pin.sym} -200 -300 0 0 {name=l38 lab=modb1}
C {lab_pin.sym} -160 -270 0 1 {name=l39 lab=t1}
C {lab_pin.sym} -160 -300 0 1 {name=l40 lab=vss}
C {nfet.sym} -120 -160 0 0 {name=Nu1 model=nmos_lvt nfin=2}
C {lab_pin.sym} -100 -190 0 1 {name=l41 lab=t1}
C {lab_pin.sym} -140 -160 0 0 {name=l42 lab=vbd}
C {lab_pin.sym} -100 -130 0 1 {name=l43 lab=vss}
C {lab_pin.sym} -100 -160 0 1 {name=l44 lab=vss}
C {nfet.sym} 180 -300 0 0 {name=Nsn2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 200 -330 0 1 {name=l45 lab=refn}
C {lab_pin.sym} 160 -300 0 0 {name=l46 lab=mod2}
C {lab_pin.sym} 200 -270 0 1 {name=l47 lab=t2}
C {lab_pin.sym} 200 -300 0 1 {name=l48 lab=vss}
C {nfet.sym} 60 -300 0 0 {name=Nsp2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 80 -330 0 1 {name=l49 lab=refp}
C {lab_pin.sym} 40 -300 0 0 {name=l50 lab=modb2}
C {lab_pin.sym} 80 -270 0 1 {name=l51 lab=t2}
C {lab_pin.sym} 80 -300 0 1 {name=l52 lab=vss}
C {nfet.sym} 120 -160 0 0 {name=Nu2 model=nmos_lvt nfin=4}
C {lab_pin.sym} 140 -190 0 1 {name=l53 lab=t2}
C {lab_pin.sym} 100 -160 0 0 {name=l54 lab=vbd}
C {lab_pin.sym} 140 -130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 140 -160 0 1 {name=l56 lab=vss}
C {nfet.sym} 420 -300 0 0 {name=Nsn3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 440 -330 0 1 {name=l57 lab=refn}
C {lab_pin.sym} 400 -300 0 0 {name=l58 lab=mod3}
C {lab_pin.sym} 440 -270 0 1 {name=l59 lab=t3}
C {lab_pin.sym} 440 -300 0 1 {name=l60 lab=vss}
C {nfet.sym} 300 -300 0 0 {name=Nsp3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 320 -330 0 1 {name=l61 lab=refp}
C {lab_pin.sym} 280 -300 0 0 {name=l62 lab=modb3}
C {lab_pin.sym} 320 -270 0 1 {name=l63 lab=t3}
C {lab_pin.sym} 320 -300 0 1 {name=l64 lab=vss}
C {nfet.sym} 360 -160 0 0 {name=Nu3 model=nmos_lvt nfin=8}
C {lab_pin.sym} 380 -190 0 1 {name=l65 lab=t3}
C {lab_pin.sym} 340 -160 0 0 {name=l66 lab=vbd}
C {lab_pin.sym} 380 -130 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 380 -160 0 1 {name=l68 lab=vss}
C {nfet.sym} 660 -300 0 0 {name=Nsn4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 680 -330 0 1 {name=l69 lab=refn}
C {lab_pin.sym} 640 -300 0 0 {name=l70 lab=mod4}
C {lab_pin.sym} 680 -270 0 1 {name=l71 lab=t4}
C {lab_pin.sym} 680 -300 0 1 {name=l72 lab=vss}
C {nfet.sym} 540 -300 0 0 {name=Nsp4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 560 -330 0 1 {name=l73 lab=refp}
C {lab_pin.sym} 520 -300 0 0 {name=l74 lab=modb4}
C {lab_pin.sym} 560 -270 0 1 {name=l75 lab=t4}
C {lab_pin.sym} 560 -300 0 1 {name=l76 lab=vss}
C {nfet.sym} 600 -160 0 0 {name=Nu4 model=nmos_lvt nfin=16}
C {lab_pin.sym} 620 -190 0 1 {name=l77 lab=t4}
C {lab_pin.sym} 580 -160 0 0 {name=l78 lab=vbd}
C {lab_pin.sym} 620 -130 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 620 -160 0 1 {name=l80 lab=vss}
C {nfet.sym} 800 -300 0 0 {name=Nsf model=nmos_lvt nfin=31}
C {lab_pin.sym} 820 -330 0 1 {name=l81 lab=refn}
C {lab_pin.sym} 780 -300 0 0 {name=l82 lab=vdd}
C {lab_pin.sym} 820 -270 0 1 {name=l83 lab=tf}
C {lab_pin.sym} 820 -300 0 1 {name=l84 lab=vss}
C {nfet.sym} 800 -160 0 0 {name=Nuf model=nmos_lvt nfin=31}
C {lab_pin.sym} 820 -190 0 1 {name=l85 lab=tf}
C {lab_pin.sym} 780 -160 0 0 {name=l86 lab=vbd}
C {lab_pin.sym} 820 -130 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 820 -160 0 1 {name=l88 lab=vss}
C {pfet.sym} -420 120 0 0 {name=Nivp0 model=pmos_lvt nfin=1}
C {lab_pin.sym} -400 90 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} -440 120 0 0 {name=l90 lab=mod0}
C {lab_pin.sym} -400 150 0 1 {name=l91 lab=modb0}
C {lab_pin.sym} -400 120 0 1 {name=l92 lab=vdd}
C {nfet.sym} -420 240 0 0 {name=Nivn0 model=nmos_lvt nfin=1}
C {lab_pin.sym} -400 210 0 1 {name=l93 lab=modb0}
C {lab_pin.sym} -440 240 0 0 {name=l94 lab=mod0}
C {lab_pin.sym} -400 270 0 1 {name=l95 lab=vss}
C {lab_pin.sym} -400 240 0 1 {name=l96 lab=vss}
C {pfet.sym} -180 120 0 0 {name=Nivp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} -160 90 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -200 120 0 0 {name=l98 lab=mod1}
C {lab_pin.sym} -160 150 0 1 {name=l99 lab=modb1}
C {lab_pin.sym} -160 120 0 1 {name=l100 lab=vdd}
C {nfet.sym} -180 240 0 0 {name=Nivn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} -160 210 0 1 {name=l101 lab=modb1}
C {lab_pin.sym} -200 240 0 0 {name=l102 lab=mod1}
C {lab_pin.sym} -160 270 0 1 {name=l103 lab=vss}
C {lab_pin.sym} -160 240 0 1 {name=l104 lab=vss}
C {pfet.sym} 60 120 0 0 {name=Nivp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 80 90 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 40 120 0 0 {name=l106 lab=mod2}
C {lab_pin.sym} 80 150 0 1 {name=l107 lab=modb2}
C {lab_pin.sym} 80 120 0 1 {name=l108 lab=vdd}
C {nfet.sym} 60 240 0 0 {name=Nivn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 80 210 0 1 {name=l109 lab=modb2}
C {lab_pin.sym} 40 240 0 0 {name=l110 lab=mod2}
C {lab_pin.sym} 80 270 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 80 240 0 1 {name=l112 lab=vss}
C {pfet.sym} 300 120 0 0 {name=Nivp3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 320 90 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 280 120 0 0 {name=l114 lab=mod3}
C {lab_pin.sym} 320 150 0 1 {name=l115 lab=modb3}
C {lab_pin.sym} 320 120 0 1 {name=l116 lab=vdd}
C {nfet.sym} 300 240 0 0 {name=Nivn3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 320 210 0 1 {name=l117 lab=modb3}
C {lab_pin.sym} 280 240 0 0 {name=l118 lab=mod3}
C {lab_pin.sym} 320 270 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 320 240 0 1 {name=l120 lab=vss}
C {pfet.sym} 540 120 0 0 {name=Nivp4 model=pmos_lvt nfin=1}
C {lab_pin.sym} 560 90 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 520 120 0 0 {name=l122 lab=mod4}
C {lab_pin.sym} 560 150 0 1 {name=l123 lab=modb4}
C {lab_pin.sym} 560 120 0 1 {name=l124 lab=vdd}
C {nfet.sym} 540 240 0 0 {name=Nivn4 model=nmos_lvt nfin=1}
C {lab_pin.sym} 560 210 0 1 {name=l125 lab=modb4}
C {lab_pin.sym} 520 240 0 0 {name=l126 lab=mod4}
C {lab_pin.sym} 560 270 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 560 240 0 1 {name=l128 lab=vss}
