v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {100 ohm at 1 mA a side puts the output common mode near 0.6 V} -200 -460 0 0 0.25 0.25 {}
T {180 fF sets the output pole, so the gain peaks near 10 GHz and the next stages' gates barely move it} 120 -460 0 0 0.25 0.25 {}
T {slvt with 150 fins runs near 7 uA a fin and 0.3 V of vgs, which leaves the tails headroom while a source follows 0.2 V of gate swing} -200 -290 0 0 0.25 0.25 {}
T {1.3 kohm sets the low-frequency gain to -16 dB, which keeps long runs on x0 within 60 mV} 330 -170 0 0 0.25 0.25 {}
T {77 fF puts the zero near 1.6 GHz for -8 dB at 8 GHz} 330 -130 0 0 0.25 0.25 {}
T {standard tail, 100 fins at 10 uA a fin, 1 mA a side} -200 -10 0 0 0.25 0.25 {}
C {ipin.sym} -460 -420 0 0 {name=p1 lab=inp}
C {ipin.sym} -460 -380 0 0 {name=p2 lab=inn}
C {opin.sym} -460 -340 0 0 {name=p3 lab=outp}
C {opin.sym} -460 -300 0 0 {name=p4 lab=outn}
C {ipin.sym} -460 -260 0 0 {name=p5 lab=vbn}
C {iopin.sym} -460 -220 0 0 {name=p6 lab=vdd}
C {iopin.sym} -460 -180 0 0 {name=p7 lab=vss}
C {res.sym} -160 -390 0 0 {name=RLp m=1 value="\{100*rfac\}"}
C {lab_pin.sym} -160 -420 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -160 -360 0 0 {name=l2 lab=outp}
C {res.sym} 40 -390 0 0 {name=RLn m=1 value="\{100*rfac\}"}
C {lab_pin.sym} 40 -420 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} 40 -360 0 0 {name=l4 lab=outn}
C {capa.sym} 200 -390 0 0 {name=CLp m=1 value="\{180f*cfac\}"}
C {lab_pin.sym} 200 -420 0 0 {name=l5 lab=outp}
C {lab_pin.sym} 200 -360 0 0 {name=l6 lab=vss}
C {capa.sym} 280 -390 0 0 {name=CLn m=1 value="\{180f*cfac\}"}
C {lab_pin.sym} 280 -420 0 0 {name=l7 lab=outn}
C {lab_pin.sym} 280 -360 0 0 {name=l8 lab=vss}
C {nfet.sym} -140 -220 0 0 {name=N1 model=nmos_slvt nfin=150}
C {lab_pin.sym} -120 -250 0 1 {name=l9 lab=outn}
C {lab_pin.sym} -160 -220 0 0 {name=l10 lab=inp}
C {lab_pin.sym} -120 -190 0 1 {name=l11 lab=tailp}
C {lab_pin.sym} -120 -220 0 1 {name=l12 lab=vss}
C {nfet.sym} 60 -220 0 0 {name=N2 model=nmos_slvt nfin=150}
C {lab_pin.sym} 80 -250 0 1 {name=l13 lab=outp}
C {lab_pin.sym} 40 -220 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 80 -190 0 1 {name=l15 lab=tailn}
C {lab_pin.sym} 80 -220 0 1 {name=l16 lab=vss}
C {res.sym} 200 -150 0 0 {name=RS m=1 value="\{1.3k*rfac\}"}
C {lab_pin.sym} 200 -180 0 0 {name=l17 lab=tailp}
C {lab_pin.sym} 200 -120 0 0 {name=l18 lab=tailn}
C {capa.sym} 280 -150 0 0 {name=CS m=1 value="\{77f*cfac\}"}
C {lab_pin.sym} 280 -180 0 0 {name=l19 lab=tailp}
C {lab_pin.sym} 280 -120 0 0 {name=l20 lab=tailn}
C {nfet.sym} -140 -60 0 0 {name=Ntp model=nmos_lvt nfin=100}
C {lab_pin.sym} -120 -90 0 1 {name=l21 lab=tailp}
C {lab_pin.sym} -160 -60 0 0 {name=l22 lab=vbn}
C {lab_pin.sym} -120 -30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -120 -60 0 1 {name=l24 lab=vss}
C {nfet.sym} 60 -60 0 0 {name=Ntn model=nmos_lvt nfin=100}
C {lab_pin.sym} 80 -90 0 1 {name=l25 lab=tailn}
C {lab_pin.sym} 40 -60 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 80 -30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 80 -60 0 1 {name=l28 lab=vss}
