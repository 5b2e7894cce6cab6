v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {straight pair, on while chop is low} -200 -260 0 0 0.2 0.2 {}
T {cross pair, on while chop is high} 200 -260 0 0 0.2 0.2 {}
T {8 slvt fins pass the tap at its 0.52 V common mode with about 1 ps more delay into the isolation stage, and add little to a tap net that already carries the combiner's sign switches} -200 -300 0 0 0.2 0.2 {}
T {Cross-coupled nands keep both pairs off for a gate delay at each change, so a swap never shorts the tap's two sides} -200 130 0 0 0.2 0.2 {}
T {Each nand pulls down through a 1-fin tail on vbn into 2 fF, so a pair turns on over about 100 ps at a rate the bias sets at every corner. The isolation stage's input charge then reaches the tap slowly, which keeps the swap's kick on a 20 mV tap near 1 mV where a fast edge gave 2.7 mV} -200 160 0 0 0.2 0.2 {}
C {ipin.sym} -600 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -600 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=chop}
C {opin.sym} -600 -280 0 0 {name=p4 lab=outp}
C {opin.sym} -600 -240 0 0 {name=p5 lab=outn}
C {ipin.sym} -600 -200 0 0 {name=p8 lab=vbn}
C {iopin.sym} -600 -160 0 0 {name=p6 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p7 lab=vss}
C {pfet.sym} -160 -180 0 0 {name=Nsp model=pmos_slvt nfin=8}
C {lab_pin.sym} -140 -210 0 1 {name=l1 lab=inp}
C {lab_pin.sym} -180 -180 0 0 {name=l2 lab=straight}
C {lab_pin.sym} -140 -150 0 1 {name=l3 lab=outp}
C {lab_pin.sym} -140 -180 0 1 {name=l4 lab=vdd}
C {pfet.sym} 0 -180 0 0 {name=Nsn model=pmos_slvt nfin=8}
C {lab_pin.sym} 20 -210 0 1 {name=l5 lab=inn}
C {lab_pin.sym} -20 -180 0 0 {name=l6 lab=straight}
C {lab_pin.sym} 20 -150 0 1 {name=l7 lab=outn}
C {lab_pin.sym} 20 -180 0 1 {name=l8 lab=vdd}
C {pfet.sym} 240 -180 0 0 {name=Nxp model=pmos_slvt nfin=8}
C {lab_pin.sym} 260 -210 0 1 {name=l9 lab=inn}
C {lab_pin.sym} 220 -180 0 0 {name=l10 lab=cross}
C {lab_pin.sym} 260 -150 0 1 {name=l11 lab=outp}
C {lab_pin.sym} 260 -180 0 1 {name=l12 lab=vdd}
C {pfet.sym} 400 -180 0 0 {name=Nxn model=pmos_slvt nfin=8}
C {lab_pin.sym} 420 -210 0 1 {name=l13 lab=inp}
C {lab_pin.sym} 380 -180 0 0 {name=l14 lab=cross}
C {lab_pin.sym} 420 -150 0 1 {name=l15 lab=outn}
C {lab_pin.sym} 420 -180 0 1 {name=l16 lab=vdd}
C {pfet.sym} -160 220 0 0 {name=Nchbp model=pmos_lvt nfin=1}
C {lab_pin.sym} -140 190 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -180 220 0 0 {name=l18 lab=chop}
C {lab_pin.sym} -140 250 0 1 {name=l19 lab=chopb}
C {lab_pin.sym} -140 220 0 1 {name=l20 lab=vdd}
C {nfet.sym} -160 340 0 0 {name=Nchbn model=nmos_lvt nfin=1}
C {lab_pin.sym} -140 310 0 1 {name=l21 lab=chopb}
C {lab_pin.sym} -180 340 0 0 {name=l22 lab=chop}
C {lab_pin.sym} -140 370 0 1 {name=l23 lab=vss}
C {lab_pin.sym} -140 340 0 1 {name=l24 lab=vss}
C {pfet.sym} 40 220 0 0 {name=Nsap model=pmos_lvt nfin=2}
C {lab_pin.sym} 60 190 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 220 0 0 {name=l26 lab=chopb}
C {lab_pin.sym} 60 250 0 1 {name=l27 lab=straight}
C {lab_pin.sym} 60 220 0 1 {name=l28 lab=vdd}
C {pfet.sym} 160 220 0 0 {name=Nsbp model=pmos_lvt nfin=2}
C {lab_pin.sym} 180 190 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 140 220 0 0 {name=l30 lab=cross}
C {lab_pin.sym} 180 250 0 1 {name=l31 lab=straight}
C {lab_pin.sym} 180 220 0 1 {name=l32 lab=vdd}
C {nfet.sym} 40 340 0 0 {name=Nsan model=nmos_lvt nfin=1}
C {lab_pin.sym} 60 310 0 1 {name=l33 lab=straight}
C {lab_pin.sym} 20 340 0 0 {name=l34 lab=chopb}
C {lab_pin.sym} 60 370 0 1 {name=l35 lab=smid}
C {lab_pin.sym} 60 340 0 1 {name=l36 lab=vss}
C {nfet.sym} 40 460 0 0 {name=Nsbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 60 430 0 1 {name=l37 lab=smid}
C {lab_pin.sym} 20 460 0 0 {name=l38 lab=cross}
C {lab_pin.sym} 60 490 0 1 {name=l39 lab=sstarve}
C {lab_pin.sym} 60 460 0 1 {name=l40 lab=vss}
C {pfet.sym} 340 220 0 0 {name=Ncap model=pmos_lvt nfin=2}
C {lab_pin.sym} 360 190 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 320 220 0 0 {name=l42 lab=chop}
C {lab_pin.sym} 360 250 0 1 {name=l43 lab=cross}
C {lab_pin.sym} 360 220 0 1 {name=l44 lab=vdd}
C {pfet.sym} 460 220 0 0 {name=Ncbp model=pmos_lvt nfin=2}
C {lab_pin.sym} 480 190 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 440 220 0 0 {name=l46 lab=straight}
C {lab_pin.sym} 480 250 0 1 {name=l47 lab=cross}
C {lab_pin.sym} 480 220 0 1 {name=l48 lab=vdd}
C {nfet.sym} 340 340 0 0 {name=Ncan model=nmos_lvt nfin=1}
C {lab_pin.sym} 360 310 0 1 {name=l49 lab=cross}
C {lab_pin.sym} 320 340 0 0 {name=l50 lab=chop}
C {lab_pin.sym} 360 370 0 1 {name=l51 lab=cmid}
C {lab_pin.sym} 360 340 0 1 {name=l52 lab=vss}
C {nfet.sym} 340 460 0 0 {name=Ncbn model=nmos_lvt nfin=1}
C {lab_pin.sym} 360 430 0 1 {name=l53 lab=cmid}
C {lab_pin.sym} 320 460 0 0 {name=l54 lab=straight}
C {lab_pin.sym} 360 490 0 1 {name=l55 lab=cstarve}
C {lab_pin.sym} 360 460 0 1 {name=l56 lab=vss}
C {capa.sym} 600 260 0 0 {name=Cs m=1 value="\{2f*cfac\}"}
C {lab_pin.sym} 600 230 0 0 {name=l57 lab=straight}
C {lab_pin.sym} 600 290 0 0 {name=l58 lab=vss}
C {capa.sym} 720 260 0 0 {name=Cc m=1 value="\{2f*cfac\}"}
C {lab_pin.sym} 720 230 0 0 {name=l59 lab=cross}
C {lab_pin.sym} 720 290 0 0 {name=l60 lab=vss}
C {nfet.sym} 40 580 0 0 {name=Nsst model=nmos_lvt nfin=1}
C {lab_pin.sym} 60 550 0 1 {name=l61 lab=sstarve}
C {lab_pin.sym} 20 580 0 0 {name=l62 lab=vbn}
C {lab_pin.sym} 60 610 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 60 580 0 1 {name=l64 lab=vss}
C {nfet.sym} 340 580 0 0 {name=Ncst model=nmos_lvt nfin=1}
C {lab_pin.sym} 360 550 0 1 {name=l65 lab=cstarve}
C {lab_pin.sym} 320 580 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 360 610 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 360 580 0 1 {name=l68 lab=vss}
