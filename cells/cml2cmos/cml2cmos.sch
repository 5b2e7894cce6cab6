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
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vss}
C {capa.sym} 0 -400 0 0 {name=Cinp m=1 value="\{20f*cfac\}"}
C {lab_pin.sym} 0 -430 0 0 {name=l1 lab=inp}
C {lab_pin.sym} 0 -370 0 0 {name=l2 lab=ap}
T {ac coupling, so the cml common mode does not move the trip point} 60 -440 0 0 0.2 0.2 {}
C {res.sym} 200 -400 0 0 {name=Rfbp m=1 value="\{20k*rfac\}"}
C {lab_pin.sym} 200 -430 0 0 {name=l3 lab=bp}
C {lab_pin.sym} 200 -370 0 0 {name=l4 lab=ap}
T {self-bias at the trip point; 0.4 ns with the coupling cap, so start-up settles in a few ns} 260 -440 0 0 0.2 0.2 {}
C {pfet.sym} 0 -100 0 0 {name=Nfirstpp model=pmos_lvt nfin=4}
C {lab_pin.sym} 20 -70 0 1 {name=l5 lab=bp}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=ap}
C {lab_pin.sym} 20 -130 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=vdd}
T {first gain stage, biased at its trip point so the duty cycle starts at 50%} 60 -140 0 0 0.2 0.2 {}
C {nfet.sym} 0 0 0 0 {name=Nfirstpn model=nmos_lvt nfin=4}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=bp}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=ap}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 60 -40 0 0 0.2 0.2 {}
C {pfet.sym} 300 -100 0 0 {name=Nsecondpp model=pmos_lvt nfin=6}
C {lab_pin.sym} 320 -70 0 1 {name=l13 lab=cp}
C {lab_pin.sym} 280 -100 0 0 {name=l14 lab=bp}
C {lab_pin.sym} 320 -130 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 320 -100 0 1 {name=l16 lab=vdd}
T {fans up towards the driver and carries the cross-coupled pair} 360 -140 0 0 0.2 0.2 {}
C {nfet.sym} 300 0 0 0 {name=Nsecondpn model=nmos_lvt nfin=6}
C {lab_pin.sym} 320 -30 0 1 {name=l17 lab=cp}
C {lab_pin.sym} 280 0 0 0 {name=l18 lab=bp}
C {lab_pin.sym} 320 30 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 320 0 0 1 {name=l20 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 360 -40 0 0 0.2 0.2 {}
C {pfet.sym} 600 -100 0 0 {name=Nthirdpp model=pmos_lvt nfin=8}
C {lab_pin.sym} 620 -70 0 1 {name=l21 lab=dp}
C {lab_pin.sym} 580 -100 0 0 {name=l22 lab=cp}
C {lab_pin.sym} 620 -130 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 620 -100 0 1 {name=l24 lab=vdd}
T {fan-up stage} 660 -140 0 0 0.2 0.2 {}
C {nfet.sym} 600 0 0 0 {name=Nthirdpn model=nmos_lvt nfin=8}
C {lab_pin.sym} 620 -30 0 1 {name=l25 lab=dp}
C {lab_pin.sym} 580 0 0 0 {name=l26 lab=cp}
C {lab_pin.sym} 620 30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l28 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 660 -40 0 0 0.2 0.2 {}
C {pfet.sym} 900 -100 0 0 {name=Ndrivepp model=pmos_lvt nfin=8}
C {lab_pin.sym} 920 -70 0 1 {name=l29 lab=outp}
C {lab_pin.sym} 880 -100 0 0 {name=l30 lab=dp}
C {lab_pin.sym} 920 -130 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -100 0 1 {name=l32 lab=vdd}
T {drives one clock gate} 960 -140 0 0 0.2 0.2 {}
C {nfet.sym} 900 0 0 0 {name=Ndrivepn model=nmos_lvt nfin=8}
C {lab_pin.sym} 920 -30 0 1 {name=l33 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l34 lab=dp}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 960 -40 0 0 0.2 0.2 {}
C {capa.sym} 1400 -400 0 0 {name=Cinn m=1 value="\{20f*cfac\}"}
C {lab_pin.sym} 1400 -430 0 0 {name=l37 lab=inn}
C {lab_pin.sym} 1400 -370 0 0 {name=l38 lab=an}
T {as the p side} 1460 -440 0 0 0.2 0.2 {}
C {res.sym} 1600 -400 0 0 {name=Rfbn m=1 value="\{20k*rfac\}"}
C {lab_pin.sym} 1600 -430 0 0 {name=l39 lab=bn}
C {lab_pin.sym} 1600 -370 0 0 {name=l40 lab=an}
T {as the p side} 1660 -440 0 0 0.2 0.2 {}
C {pfet.sym} 1400 -100 0 0 {name=Nfirstnp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1420 -70 0 1 {name=l41 lab=bn}
C {lab_pin.sym} 1380 -100 0 0 {name=l42 lab=an}
C {lab_pin.sym} 1420 -130 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1420 -100 0 1 {name=l44 lab=vdd}
T {as the p side} 1460 -140 0 0 0.2 0.2 {}
C {nfet.sym} 1400 0 0 0 {name=Nfirstnn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1420 -30 0 1 {name=l45 lab=bn}
C {lab_pin.sym} 1380 0 0 0 {name=l46 lab=an}
C {lab_pin.sym} 1420 30 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l48 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 1460 -40 0 0 0.2 0.2 {}
C {pfet.sym} 1700 -100 0 0 {name=Nsecondnp model=pmos_lvt nfin=6}
C {lab_pin.sym} 1720 -70 0 1 {name=l49 lab=cn}
C {lab_pin.sym} 1680 -100 0 0 {name=l50 lab=bn}
C {lab_pin.sym} 1720 -130 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 1720 -100 0 1 {name=l52 lab=vdd}
T {as the p side} 1760 -140 0 0 0.2 0.2 {}
C {nfet.sym} 1700 0 0 0 {name=Nsecondnn model=nmos_lvt nfin=6}
C {lab_pin.sym} 1720 -30 0 1 {name=l53 lab=cn}
C {lab_pin.sym} 1680 0 0 0 {name=l54 lab=bn}
C {lab_pin.sym} 1720 30 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 1720 0 0 1 {name=l56 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 1760 -40 0 0 0.2 0.2 {}
C {pfet.sym} 2000 -100 0 0 {name=Nthirdnp model=pmos_lvt nfin=8}
C {lab_pin.sym} 2020 -70 0 1 {name=l57 lab=dn}
C {lab_pin.sym} 1980 -100 0 0 {name=l58 lab=cn}
C {lab_pin.sym} 2020 -130 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 2020 -100 0 1 {name=l60 lab=vdd}
T {as the p side} 2060 -140 0 0 0.2 0.2 {}
C {nfet.sym} 2000 0 0 0 {name=Nthirdnn model=nmos_lvt nfin=8}
C {lab_pin.sym} 2020 -30 0 1 {name=l61 lab=dn}
C {lab_pin.sym} 1980 0 0 0 {name=l62 lab=cn}
C {lab_pin.sym} 2020 30 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l64 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 2060 -40 0 0 0.2 0.2 {}
C {pfet.sym} 2300 -100 0 0 {name=Ndrivenp model=pmos_lvt nfin=8}
C {lab_pin.sym} 2320 -70 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 2280 -100 0 0 {name=l66 lab=dn}
C {lab_pin.sym} 2320 -130 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 2320 -100 0 1 {name=l68 lab=vdd}
T {as the p side} 2360 -140 0 0 0.2 0.2 {}
C {nfet.sym} 2300 0 0 0 {name=Ndrivenn model=nmos_lvt nfin=8}
C {lab_pin.sym} 2320 -30 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 2280 0 0 0 {name=l70 lab=dn}
C {lab_pin.sym} 2320 30 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 2320 0 0 1 {name=l72 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 2360 -40 0 0 0.2 0.2 {}
C {pfet.sym} 0 200 0 0 {name=Ncrosspp model=pmos_lvt nfin=2}
C {lab_pin.sym} 20 230 0 1 {name=l73 lab=cn}
C {lab_pin.sym} -20 200 0 0 {name=l74 lab=cp}
C {lab_pin.sym} 20 170 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l76 lab=vdd}
T {weak cross-coupled pair holds the two phases complementary} 60 160 0 0 0.2 0.2 {}
C {nfet.sym} 0 300 0 0 {name=Ncrosspn model=nmos_lvt nfin=2}
C {lab_pin.sym} 20 270 0 1 {name=l77 lab=cn}
C {lab_pin.sym} -20 300 0 0 {name=l78 lab=cp}
C {lab_pin.sym} 20 330 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l80 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 60 260 0 0 0.2 0.2 {}
C {pfet.sym} 300 200 0 0 {name=Ncrossnp model=pmos_lvt nfin=2}
C {lab_pin.sym} 320 230 0 1 {name=l81 lab=cp}
C {lab_pin.sym} 280 200 0 0 {name=l82 lab=cn}
C {lab_pin.sym} 320 170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 320 200 0 1 {name=l84 lab=vdd}
T {as crossp} 360 160 0 0 0.2 0.2 {}
C {nfet.sym} 300 300 0 0 {name=Ncrossnn model=nmos_lvt nfin=2}
C {lab_pin.sym} 320 270 0 1 {name=l85 lab=cp}
C {lab_pin.sym} 280 300 0 0 {name=l86 lab=cn}
C {lab_pin.sym} 320 330 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 320 300 0 1 {name=l88 lab=vss}
T {equal fins to the pmos, trip near mid-rail} 360 260 0 0 0.2 0.2 {}
