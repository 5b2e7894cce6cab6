v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {first latch, transparent while clk is high: i takes qb} -220 -230 0 0 0.2 0.2 {}
T {second latch, transparent while clk is low: q takes i a quarter output period later} 440 170 0 0 0.2 0.2 {}
T {static latches with 2-fin inputs and 1-fin feedback, so the loop has one operating point for any clock level} -220 260 0 0 0.2 0.2 {}
T {4-fin outputs drive the phase clocks of the deserialiser latches} 240 -110 0 0 0.2 0.2 {}
T {ib and qb lag i and q by one inverter} 1100 -110 0 0 0.2 0.2 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=clkb}
C {opin.sym} -400 -120 0 0 {name=p3 lab=i}
C {opin.sym} -400 -80 0 0 {name=p4 lab=ib}
C {opin.sym} -400 -40 0 0 {name=p5 lab=q}
C {opin.sym} -400 0 0 0 {name=p6 lab=qb}
C {iopin.sym} -400 40 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p8 lab=vss}
C {pfet.sym} -160 -160 0 0 {name=N1dp model=pmos_lvt nfin=2}
C {lab_pin.sym} -140 -190 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -180 -160 0 0 {name=l2 lab=qb}
C {lab_pin.sym} -140 -130 0 1 {name=l3 lab=pu1}
C {lab_pin.sym} -140 -160 0 1 {name=l4 lab=vdd}
C {pfet.sym} -160 -40 0 0 {name=N1cp model=pmos_lvt nfin=2}
C {lab_pin.sym} -140 -70 0 1 {name=l5 lab=pu1}
C {lab_pin.sym} -180 -40 0 0 {name=l6 lab=clkb}
C {lab_pin.sym} -140 -10 0 1 {name=l7 lab=x1}
C {lab_pin.sym} -140 -40 0 1 {name=l8 lab=vdd}
C {nfet.sym} -160 80 0 0 {name=N1cn model=nmos_lvt nfin=2}
C {lab_pin.sym} -140 50 0 1 {name=l9 lab=x1}
C {lab_pin.sym} -180 80 0 0 {name=l10 lab=clk}
C {lab_pin.sym} -140 110 0 1 {name=l11 lab=pd1}
C {lab_pin.sym} -140 80 0 1 {name=l12 lab=vss}
C {nfet.sym} -160 200 0 0 {name=N1dn model=nmos_lvt nfin=2}
C {lab_pin.sym} -140 170 0 1 {name=l13 lab=pd1}
C {lab_pin.sym} -180 200 0 0 {name=l14 lab=qb}
C {lab_pin.sym} -140 230 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -140 200 0 1 {name=l16 lab=vss}
C {pfet.sym} 40 -160 0 0 {name=N1fp model=pmos_lvt nfin=1}
C {lab_pin.sym} 60 -190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 -160 0 0 {name=l18 lab=i}
C {lab_pin.sym} 60 -130 0 1 {name=l19 lab=fu1}
C {lab_pin.sym} 60 -160 0 1 {name=l20 lab=vdd}
C {pfet.sym} 40 -40 0 0 {name=N1fcp model=pmos_lvt nfin=1}
C {lab_pin.sym} 60 -70 0 1 {name=l21 lab=fu1}
C {lab_pin.sym} 20 -40 0 0 {name=l22 lab=clk}
C {lab_pin.sym} 60 -10 0 1 {name=l23 lab=x1}
C {lab_pin.sym} 60 -40 0 1 {name=l24 lab=vdd}
C {nfet.sym} 40 80 0 0 {name=N1fcn model=nmos_lvt nfin=1}
C {lab_pin.sym} 60 50 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 20 80 0 0 {name=l26 lab=clkb}
C {lab_pin.sym} 60 110 0 1 {name=l27 lab=fd1}
C {lab_pin.sym} 60 80 0 1 {name=l28 lab=vss}
C {nfet.sym} 40 200 0 0 {name=N1fn model=nmos_lvt nfin=1}
C {lab_pin.sym} 60 170 0 1 {name=l29 lab=fd1}
C {lab_pin.sym} 20 200 0 0 {name=l30 lab=i}
C {lab_pin.sym} 60 230 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 60 200 0 1 {name=l32 lab=vss}
C {pfet.sym} 240 -40 0 0 {name=N1qp model=pmos_lvt nfin=4}
C {lab_pin.sym} 260 -70 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 220 -40 0 0 {name=l34 lab=x1}
C {lab_pin.sym} 260 -10 0 1 {name=l35 lab=i}
C {lab_pin.sym} 260 -40 0 1 {name=l36 lab=vdd}
C {nfet.sym} 240 80 0 0 {name=N1qn model=nmos_lvt nfin=4}
C {lab_pin.sym} 260 50 0 1 {name=l37 lab=i}
C {lab_pin.sym} 220 80 0 0 {name=l38 lab=x1}
C {lab_pin.sym} 260 110 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 260 80 0 1 {name=l40 lab=vss}
C {pfet.sym} 500 240 0 0 {name=N2dp model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 210 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 480 240 0 0 {name=l42 lab=i}
C {lab_pin.sym} 520 270 0 1 {name=l43 lab=pu2}
C {lab_pin.sym} 520 240 0 1 {name=l44 lab=vdd}
C {pfet.sym} 500 360 0 0 {name=N2cp model=pmos_lvt nfin=2}
C {lab_pin.sym} 520 330 0 1 {name=l45 lab=pu2}
C {lab_pin.sym} 480 360 0 0 {name=l46 lab=clk}
C {lab_pin.sym} 520 390 0 1 {name=l47 lab=x2}
C {lab_pin.sym} 520 360 0 1 {name=l48 lab=vdd}
C {nfet.sym} 500 480 0 0 {name=N2cn model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 450 0 1 {name=l49 lab=x2}
C {lab_pin.sym} 480 480 0 0 {name=l50 lab=clkb}
C {lab_pin.sym} 520 510 0 1 {name=l51 lab=pd2}
C {lab_pin.sym} 520 480 0 1 {name=l52 lab=vss}
C {nfet.sym} 500 600 0 0 {name=N2dn model=nmos_lvt nfin=2}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=pd2}
C {lab_pin.sym} 480 600 0 0 {name=l54 lab=i}
C {lab_pin.sym} 520 630 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l56 lab=vss}
C {pfet.sym} 700 240 0 0 {name=N2fp model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 210 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 680 240 0 0 {name=l58 lab=q}
C {lab_pin.sym} 720 270 0 1 {name=l59 lab=fu2}
C {lab_pin.sym} 720 240 0 1 {name=l60 lab=vdd}
C {pfet.sym} 700 360 0 0 {name=N2fcp model=pmos_lvt nfin=1}
C {lab_pin.sym} 720 330 0 1 {name=l61 lab=fu2}
C {lab_pin.sym} 680 360 0 0 {name=l62 lab=clkb}
C {lab_pin.sym} 720 390 0 1 {name=l63 lab=x2}
C {lab_pin.sym} 720 360 0 1 {name=l64 lab=vdd}
C {nfet.sym} 700 480 0 0 {name=N2fcn model=nmos_lvt nfin=1}
C {lab_pin.sym} 720 450 0 1 {name=l65 lab=x2}
C {lab_pin.sym} 680 480 0 0 {name=l66 lab=clk}
C {lab_pin.sym} 720 510 0 1 {name=l67 lab=fd2}
C {lab_pin.sym} 720 480 0 1 {name=l68 lab=vss}
C {nfet.sym} 700 600 0 0 {name=N2fn model=nmos_lvt nfin=1}
C {lab_pin.sym} 720 570 0 1 {name=l69 lab=fd2}
C {lab_pin.sym} 680 600 0 0 {name=l70 lab=q}
C {lab_pin.sym} 720 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 720 600 0 1 {name=l72 lab=vss}
C {pfet.sym} 900 360 0 0 {name=N2qp model=pmos_lvt nfin=4}
C {lab_pin.sym} 920 330 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 880 360 0 0 {name=l74 lab=x2}
C {lab_pin.sym} 920 390 0 1 {name=l75 lab=q}
C {lab_pin.sym} 920 360 0 1 {name=l76 lab=vdd}
C {nfet.sym} 900 480 0 0 {name=N2qn model=nmos_lvt nfin=4}
C {lab_pin.sym} 920 450 0 1 {name=l77 lab=q}
C {lab_pin.sym} 880 480 0 0 {name=l78 lab=x2}
C {lab_pin.sym} 920 510 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 920 480 0 1 {name=l80 lab=vss}
C {pfet.sym} 1160 -40 0 0 {name=Nibp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1180 -70 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1140 -40 0 0 {name=l82 lab=i}
C {lab_pin.sym} 1180 -10 0 1 {name=l83 lab=ib}
C {lab_pin.sym} 1180 -40 0 1 {name=l84 lab=vdd}
C {nfet.sym} 1160 80 0 0 {name=Nibn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1180 50 0 1 {name=l85 lab=ib}
C {lab_pin.sym} 1140 80 0 0 {name=l86 lab=i}
C {lab_pin.sym} 1180 110 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1180 80 0 1 {name=l88 lab=vss}
C {pfet.sym} 1160 360 0 0 {name=Nqbp model=pmos_lvt nfin=4}
C {lab_pin.sym} 1180 330 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1140 360 0 0 {name=l90 lab=q}
C {lab_pin.sym} 1180 390 0 1 {name=l91 lab=qb}
C {lab_pin.sym} 1180 360 0 1 {name=l92 lab=vdd}
C {nfet.sym} 1160 480 0 0 {name=Nqbn model=nmos_lvt nfin=4}
C {lab_pin.sym} 1180 450 0 1 {name=l93 lab=qb}
C {lab_pin.sym} 1140 480 0 0 {name=l94 lab=q}
C {lab_pin.sym} 1180 510 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1180 480 0 1 {name=l96 lab=vss}
