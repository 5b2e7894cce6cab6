v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one 128-fin switch under all four devices, so the input stage's current is set by the source resistors and not by the switch} -200 330 0 0 0.2 0.2 {}
T {64 lvt fins a device, 2.5 mV of threshold sigma each. lvt gives the pair more gain per current than slvt, so the latch's offset counts for less at the input, while the lower device still conducts at code 20. 96 fins kicked the DAC level down by 40 mV while the other comparator decided, and two samples of the skew deck at tt came out wrong} -200 210 0 0 0.2 0.2 {}
T {reference pair crossed onto the opposite drains, so the decision is the sign of (inp - inn) - (refp - refn)} 240 210 0 0 0.2 0.2 {}
T {matches Ninp and Ninn} 240 230 0 0 0.2 0.2 {}
T {160-fin slvt cross pair, about 1.6 mV of threshold sigma a device. With 64 fins the pair alone gave 15.8 of the comparator's 22.8 mV at 3 sigma on an ff die at 110 C and 0.665 V. slvt is used because lvt and rvt pairs of this size counted for more} -200 90 0 0 0.2 0.2 {}
T {40-fin loads, scaled with the cross pair so that its regeneration keeps its speed} -200 -150 0 0 0.2 0.2 {}
T {10-fin resets. They scale with the latch, because too weak a reset leaves setb and rstb short of the supply at the next strobe at ss, and the comparator then leans to its last decision} 220 -150 0 0 0.2 0.2 {}
T {2-fin inverters and drivers into one retiming latch} 600 -170 0 0 0.2 0.2 {}
T {1-fin keepers hold the decision for the 16 UI between strobes} 960 330 0 0 0.2 0.2 {}
T {375 ohm under each device instead of a shared tail, so both pairs keep their gain out to R at code 20 and a common-mode kick on s moves both of its devices alike. Less resistance raised the kick from the higher device over that of the lower one, which moves s and the DAC level apart, and more raised the latch's share of the offset} 0 380 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=refp}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=refn}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=clk}
C {opin.sym} -400 0 0 0 {name=p4 lab=outp}
C {opin.sym} -400 40 0 0 {name=p5 lab=outn}
C {iopin.sym} -400 80 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 120 0 0 {name=p7 lab=vss}
C {nfet.sym} 280 160 0 0 {name=Nrefp model=nmos_lvt nfin=64}
C {lab_pin.sym} 300 130 0 1 {name=l113 lab=dn}
C {lab_pin.sym} 260 160 0 0 {name=l114 lab=refp}
C {lab_pin.sym} 300 190 0 1 {name=l115 lab=sr1}
C {lab_pin.sym} 300 160 0 1 {name=l116 lab=vss}
C {nfet.sym} 480 160 0 0 {name=Nrefn model=nmos_lvt nfin=64}
C {lab_pin.sym} 500 130 0 1 {name=l117 lab=dp}
C {lab_pin.sym} 460 160 0 0 {name=l118 lab=refn}
C {lab_pin.sym} 500 190 0 1 {name=l119 lab=sr2}
C {lab_pin.sym} 500 160 0 1 {name=l120 lab=vss}
C {nfet.sym} -160 280 0 0 {name=Nsw model=nmos_lvt nfin=128}
C {lab_pin.sym} -140 250 0 1 {name=l1 lab=ts}
C {lab_pin.sym} -180 280 0 0 {name=l2 lab=clkd}
C {lab_pin.sym} -140 310 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -140 280 0 1 {name=l4 lab=vss}
C {nfet.sym} -160 160 0 0 {name=Ninp model=nmos_lvt nfin=64}
C {lab_pin.sym} -140 130 0 1 {name=l9 lab=dp}
C {lab_pin.sym} -180 160 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -140 190 0 1 {name=l11 lab=ss1}
C {lab_pin.sym} -140 160 0 1 {name=l12 lab=vss}
C {nfet.sym} 40 160 0 0 {name=Ninn model=nmos_lvt nfin=64}
C {lab_pin.sym} 60 130 0 1 {name=l13 lab=dn}
C {lab_pin.sym} 20 160 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 60 190 0 1 {name=l15 lab=ss2}
C {lab_pin.sym} 60 160 0 1 {name=l16 lab=vss}
C {nfet.sym} -160 40 0 0 {name=Nlatp model=nmos_slvt nfin=160}
C {lab_pin.sym} -140 10 0 1 {name=l17 lab=setb}
C {lab_pin.sym} -180 40 0 0 {name=l18 lab=rstb}
C {lab_pin.sym} -140 70 0 1 {name=l19 lab=dp}
C {lab_pin.sym} -140 40 0 1 {name=l20 lab=vss}
C {nfet.sym} 40 40 0 0 {name=Nlatn model=nmos_slvt nfin=160}
C {lab_pin.sym} 60 10 0 1 {name=l21 lab=rstb}
C {lab_pin.sym} 20 40 0 0 {name=l22 lab=setb}
C {lab_pin.sym} 60 70 0 1 {name=l23 lab=dn}
C {lab_pin.sym} 60 40 0 1 {name=l24 lab=vss}
C {pfet.sym} -160 -100 0 0 {name=Nldp model=pmos_lvt nfin=40}
C {lab_pin.sym} -140 -130 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -180 -100 0 0 {name=l26 lab=rstb}
C {lab_pin.sym} -140 -70 0 1 {name=l27 lab=setb}
C {lab_pin.sym} -140 -100 0 1 {name=l28 lab=vdd}
C {pfet.sym} 40 -100 0 0 {name=Nldn model=pmos_lvt nfin=40}
C {lab_pin.sym} 60 -130 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 20 -100 0 0 {name=l30 lab=setb}
C {lab_pin.sym} 60 -70 0 1 {name=l31 lab=rstb}
C {lab_pin.sym} 60 -100 0 1 {name=l32 lab=vdd}
C {pfet.sym} 240 -100 0 0 {name=Nrsetb model=pmos_lvt nfin=10}
C {lab_pin.sym} 260 -130 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 -100 0 0 {name=l34 lab=clkd}
C {lab_pin.sym} 260 -70 0 1 {name=l35 lab=setb}
C {lab_pin.sym} 260 -100 0 1 {name=l36 lab=vdd}
C {pfet.sym} 400 -100 0 0 {name=Nrrstb model=pmos_lvt nfin=10}
C {lab_pin.sym} 420 -130 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 380 -100 0 0 {name=l38 lab=clkd}
C {lab_pin.sym} 420 -70 0 1 {name=l39 lab=rstb}
C {lab_pin.sym} 420 -100 0 1 {name=l40 lab=vdd}
C {pfet.sym} 240 40 0 0 {name=Nrdp model=pmos_lvt nfin=10}
C {lab_pin.sym} 260 10 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 220 40 0 0 {name=l42 lab=clkd}
C {lab_pin.sym} 260 70 0 1 {name=l43 lab=dp}
C {lab_pin.sym} 260 40 0 1 {name=l44 lab=vdd}
C {pfet.sym} 400 40 0 0 {name=Nrdn model=pmos_lvt nfin=10}
C {lab_pin.sym} 420 10 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 380 40 0 0 {name=l46 lab=clkd}
C {lab_pin.sym} 420 70 0 1 {name=l47 lab=dn}
C {lab_pin.sym} 420 40 0 1 {name=l48 lab=vdd}
C {pfet.sym} 640 -100 0 0 {name=Nsetp model=pmos_lvt nfin=2}
C {lab_pin.sym} 660 -130 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 620 -100 0 0 {name=l66 lab=setb}
C {lab_pin.sym} 660 -70 0 1 {name=l67 lab=set}
C {lab_pin.sym} 660 -100 0 1 {name=l68 lab=vdd}
C {nfet.sym} 640 20 0 0 {name=Nsetn model=nmos_lvt nfin=2}
C {lab_pin.sym} 660 -10 0 1 {name=l69 lab=set}
C {lab_pin.sym} 620 20 0 0 {name=l70 lab=setb}
C {lab_pin.sym} 660 50 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 660 20 0 1 {name=l72 lab=vss}
C {pfet.sym} 800 -100 0 0 {name=Nrstp model=pmos_lvt nfin=2}
C {lab_pin.sym} 820 -130 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 780 -100 0 0 {name=l74 lab=rstb}
C {lab_pin.sym} 820 -70 0 1 {name=l75 lab=rst}
C {lab_pin.sym} 820 -100 0 1 {name=l76 lab=vdd}
C {nfet.sym} 800 20 0 0 {name=Nrstn model=nmos_lvt nfin=2}
C {lab_pin.sym} 820 -10 0 1 {name=l77 lab=rst}
C {lab_pin.sym} 780 20 0 0 {name=l78 lab=rstb}
C {lab_pin.sym} 820 50 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 820 20 0 1 {name=l80 lab=vss}
C {pfet.sym} 1000 -100 0 0 {name=Nupp model=pmos_lvt nfin=2}
C {lab_pin.sym} 1020 -130 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 980 -100 0 0 {name=l82 lab=setb}
C {lab_pin.sym} 1020 -70 0 1 {name=l83 lab=outp}
C {lab_pin.sym} 1020 -100 0 1 {name=l84 lab=vdd}
C {nfet.sym} 1000 20 0 0 {name=Ndnp model=nmos_lvt nfin=2}
C {lab_pin.sym} 1020 -10 0 1 {name=l85 lab=outp}
C {lab_pin.sym} 980 20 0 0 {name=l86 lab=rst}
C {lab_pin.sym} 1020 50 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1020 20 0 1 {name=l88 lab=vss}
C {pfet.sym} 1160 -100 0 0 {name=Nupn model=pmos_lvt nfin=2}
C {lab_pin.sym} 1180 -130 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1140 -100 0 0 {name=l90 lab=rstb}
C {lab_pin.sym} 1180 -70 0 1 {name=l91 lab=outn}
C {lab_pin.sym} 1180 -100 0 1 {name=l92 lab=vdd}
C {nfet.sym} 1160 20 0 0 {name=Ndnn model=nmos_lvt nfin=2}
C {lab_pin.sym} 1180 -10 0 1 {name=l93 lab=outn}
C {lab_pin.sym} 1140 20 0 0 {name=l94 lab=set}
C {lab_pin.sym} 1180 50 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1180 20 0 1 {name=l96 lab=vss}
C {pfet.sym} 1000 160 0 0 {name=Nkpp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1020 130 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 980 160 0 0 {name=l98 lab=outn}
C {lab_pin.sym} 1020 190 0 1 {name=l99 lab=outp}
C {lab_pin.sym} 1020 160 0 1 {name=l100 lab=vdd}
C {nfet.sym} 1000 280 0 0 {name=Nkpn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1020 250 0 1 {name=l101 lab=outp}
C {lab_pin.sym} 980 280 0 0 {name=l102 lab=outn}
C {lab_pin.sym} 1020 310 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1020 280 0 1 {name=l104 lab=vss}
C {pfet.sym} 1160 160 0 0 {name=Nknp model=pmos_lvt nfin=1}
C {lab_pin.sym} 1180 130 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1140 160 0 0 {name=l106 lab=outp}
C {lab_pin.sym} 1180 190 0 1 {name=l107 lab=outn}
C {lab_pin.sym} 1180 160 0 1 {name=l108 lab=vdd}
C {nfet.sym} 1160 280 0 0 {name=Nknn model=nmos_lvt nfin=1}
C {lab_pin.sym} 1180 250 0 1 {name=l109 lab=outn}
C {lab_pin.sym} 1140 280 0 0 {name=l110 lab=outp}
C {lab_pin.sym} 1180 310 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 1180 280 0 1 {name=l112 lab=vss}
C {res.sym} 40 440 0 0 {name=Rsp m=1 value="\{375*rfac\}"}
C {lab_pin.sym} 40 410 0 0 {name=l121 lab=ss1}
C {lab_pin.sym} 40 470 0 0 {name=l122 lab=ts}
C {res.sym} 160 440 0 0 {name=Rsn m=1 value="\{375*rfac\}"}
C {lab_pin.sym} 160 410 0 0 {name=l123 lab=ss2}
C {lab_pin.sym} 160 470 0 0 {name=l124 lab=ts}
C {res.sym} 280 440 0 0 {name=Rrp m=1 value="\{375*rfac\}"}
C {lab_pin.sym} 280 410 0 0 {name=l125 lab=sr1}
C {lab_pin.sym} 280 470 0 0 {name=l126 lab=ts}
C {res.sym} 400 440 0 0 {name=Rrn m=1 value="\{375*rfac\}"}
C {lab_pin.sym} 400 410 0 0 {name=l127 lab=sr2}
C {lab_pin.sym} 400 470 0 0 {name=l128 lab=ts}
T {local strobe buffer. The strobe net sees 10 fins of gate a comparator in place of 28, and the switch and resets get a sharp edge} -820 -200 0 0 0.2 0.2 {}
C {pfet.sym} -800 -100 0 0 {name=Nbuf1p model=pmos_lvt nfin=6}
C {lab_pin.sym} -780 -130 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} -820 -100 0 0 {name=l130 lab=clk}
C {lab_pin.sym} -780 -70 0 1 {name=l131 lab=clkb}
C {lab_pin.sym} -780 -100 0 1 {name=l132 lab=vdd}
C {nfet.sym} -800 20 0 0 {name=Nbuf1n model=nmos_lvt nfin=4}
C {lab_pin.sym} -780 -10 0 1 {name=l133 lab=clkb}
C {lab_pin.sym} -820 20 0 0 {name=l134 lab=clk}
C {lab_pin.sym} -780 50 0 1 {name=l135 lab=vss}
C {lab_pin.sym} -780 20 0 1 {name=l136 lab=vss}
C {pfet.sym} -650 -100 0 0 {name=Nbuf2p model=pmos_lvt nfin=24}
C {lab_pin.sym} -630 -130 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} -670 -100 0 0 {name=l138 lab=clkb}
C {lab_pin.sym} -630 -70 0 1 {name=l139 lab=clkd}
C {lab_pin.sym} -630 -100 0 1 {name=l140 lab=vdd}
C {nfet.sym} -650 20 0 0 {name=Nbuf2n model=nmos_lvt nfin=16}
C {lab_pin.sym} -630 -10 0 1 {name=l141 lab=clkd}
C {lab_pin.sym} -670 20 0 0 {name=l142 lab=clkb}
C {lab_pin.sym} -630 50 0 1 {name=l143 lab=vss}
C {lab_pin.sym} -630 20 0 1 {name=l144 lab=vss}
T {1 Mohm keeps ts from floating while the switch is off, because without it the skew deck found no operating point. It draws about 0.3 uA} -200 520 0 0 0.2 0.2 {}
C {res.sym} 520 440 0 0 {name=Rbleed m=1 value=1meg}
C {lab_pin.sym} 520 410 0 0 {name=l145 lab=ts}
C {lab_pin.sym} 520 470 0 0 {name=l146 lab=vss}
