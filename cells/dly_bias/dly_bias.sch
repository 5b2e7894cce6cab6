v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -200 0 0 {name=p1 lab=vtail}
C {iopin.sym} -600 -160 0 0 {name=p2 lab=vdd}
C {iopin.sym} -600 -120 0 0 {name=p3 lab=vss}
T {beta multiplier referenced to the loads' resistor type, so the pair's gm follows 1/r} -240 -160 0 0 0.2 0.2 {}
C {nfet.sym} -300 -100 0 0 {name=N1 model=nmos_lvt nfin=21}
C {lab_pin.sym} -280 -130 0 1 {name=l1 lab=a}
C {lab_pin.sym} -320 -100 0 0 {name=l2 lab=a}
C {lab_pin.sym} -280 -70 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -280 -100 0 1 {name=l4 lab=vss}
C {nfet.sym} 100 -100 0 0 {name=N2 model=nmos_lvt nfin=672}
C {lab_pin.sym} 120 -130 0 1 {name=l5 lab=b}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=a}
C {lab_pin.sym} 120 -70 0 1 {name=l7 lab=r}
C {lab_pin.sym} 120 -100 0 1 {name=l8 lab=vss}
C {res.sym} 400 -100 0 0 {name=Rb m=1 value="\{2.7k*rfac\}"}
C {lab_pin.sym} 400 -130 0 0 {name=l9 lab=r}
C {lab_pin.sym} 400 -70 0 0 {name=l10 lab=vss}
C {pfet.sym} -300 -400 0 0 {name=Np1 model=pmos_lvt nfin=32}
C {lab_pin.sym} -280 -430 0 1 {name=l11 lab=ps1}
C {lab_pin.sym} -320 -400 0 0 {name=l12 lab=pg}
C {lab_pin.sym} -280 -370 0 1 {name=l13 lab=a}
C {lab_pin.sym} -280 -400 0 1 {name=l14 lab=vdd}
C {pfet.sym} 100 -400 0 0 {name=Np2 model=pmos_lvt nfin=32}
C {lab_pin.sym} 120 -430 0 1 {name=l15 lab=ps2}
C {lab_pin.sym} 80 -400 0 0 {name=l16 lab=pg}
C {lab_pin.sym} 120 -370 0 1 {name=l17 lab=b}
C {lab_pin.sym} 120 -400 0 1 {name=l18 lab=vdd}
T {error amplifier: holds b at a, so both branches see the same drain voltages and the supply does not move the current through channel-length modulation} 700 -460 0 0 0.2 0.2 {}
C {nfet.sym} 700 -100 0 0 {name=Nea model=nmos_slvt nfin=16}
C {lab_pin.sym} 720 -130 0 1 {name=l19 lab=pg}
C {lab_pin.sym} 680 -100 0 0 {name=l20 lab=a}
C {lab_pin.sym} 720 -70 0 1 {name=l21 lab=et}
C {lab_pin.sym} 720 -100 0 1 {name=l22 lab=vss}
C {nfet.sym} 1000 -100 0 0 {name=Neb model=nmos_slvt nfin=16}
C {lab_pin.sym} 1020 -130 0 1 {name=l23 lab=em}
C {lab_pin.sym} 980 -100 0 0 {name=l24 lab=b}
C {lab_pin.sym} 1020 -70 0 1 {name=l25 lab=et}
C {lab_pin.sym} 1020 -100 0 1 {name=l26 lab=vss}
C {res.sym} 1300 -100 0 0 {name=Ret m=1 value="\{20k*rfac\}"}
C {lab_pin.sym} 1300 -130 0 0 {name=l27 lab=et}
C {lab_pin.sym} 1300 -70 0 0 {name=l28 lab=vss}
C {pfet.sym} 700 -400 0 0 {name=Npe model=pmos_lvt nfin=8}
C {lab_pin.sym} 720 -430 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 680 -400 0 0 {name=l30 lab=em}
C {lab_pin.sym} 720 -370 0 1 {name=l31 lab=pg}
C {lab_pin.sym} 720 -400 0 1 {name=l32 lab=vdd}
C {pfet.sym} 1000 -400 0 0 {name=Npm model=pmos_lvt nfin=8}
C {lab_pin.sym} 1020 -430 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 -400 0 0 {name=l34 lab=em}
C {lab_pin.sym} 1020 -370 0 1 {name=l35 lab=em}
C {lab_pin.sym} 1020 -400 0 1 {name=l36 lab=vdd}
C {capa.sym} 1300 -400 0 0 {name=Cc m=1 value="\{1p*cfac\}"}
C {lab_pin.sym} 1300 -430 0 0 {name=l37 lab=vdd}
C {lab_pin.sym} 1300 -370 0 0 {name=l38 lab=pg}
T {tail reference: np3 is 4 times np1, so the pairs run at 3/4 of n1's current a fin. at n1's own density the sections lost 5% of gain at 110 c to the pair's output conductance, and a denser core starves the tails at ss with low resistors} -240 140 0 0 0.2 0.2 {}
T {nrep holds nd's drain where a stage holds its tail's drain, a pair's vgs below the output common mode, so nd and the tails see the same channel-length modulation} -240 160 0 0 0.2 0.2 {}
C {pfet.sym} -300 200 0 0 {name=Np3 model=pmos_lvt nfin=128}
C {lab_pin.sym} -280 170 0 1 {name=l39 lab=ps3}
C {lab_pin.sym} -320 200 0 0 {name=l40 lab=pg}
C {lab_pin.sym} -280 230 0 1 {name=l41 lab=vtail}
C {lab_pin.sym} -280 200 0 1 {name=l42 lab=vdd}
C {nfet.sym} 100 200 0 0 {name=Nrep model=nmos_lvt nfin=112}
C {lab_pin.sym} 120 170 0 1 {name=l57 lab=vtail}
C {lab_pin.sym} 80 200 0 0 {name=l58 lab=cm}
C {lab_pin.sym} 120 230 0 1 {name=l59 lab=x}
C {lab_pin.sym} 120 200 0 1 {name=l60 lab=vss}
C {nfet.sym} 100 500 0 0 {name=Nd model=nmos_lvt nfin=112}
C {lab_pin.sym} 120 470 0 1 {name=l43 lab=x}
C {lab_pin.sym} 80 500 0 0 {name=l44 lab=vtail}
C {lab_pin.sym} 120 530 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 120 500 0 1 {name=l46 lab=vss}
T {output common mode of a stage: ncm copies a quarter of a tail into 2.86 kohm, which stands in for a load and its bleed. it mirrors from a and not from vtail, because a copy of vtail closes a positive loop around nrep} -240 740 0 0 0.2 0.2 {}
C {res.sym} -300 800 0 0 {name=Rcm m=1 value="\{2.86k*rfac\}"}
C {lab_pin.sym} -300 770 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} -300 830 0 0 {name=l62 lab=cm}
C {nfet.sym} 100 800 0 0 {name=Ncm model=nmos_lvt nfin=21}
C {lab_pin.sym} 120 770 0 1 {name=l63 lab=cm}
C {lab_pin.sym} 80 800 0 0 {name=l64 lab=a}
C {lab_pin.sym} 120 830 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 120 800 0 1 {name=l66 lab=vss}
T {start-up: npst feeds a only while npsense carries no core current} 700 140 0 0 0.2 0.2 {}
C {pfet.sym} 700 200 0 0 {name=Npsense model=pmos_lvt nfin=2}
C {lab_pin.sym} 720 170 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 680 200 0 0 {name=l48 lab=pg}
C {lab_pin.sym} 720 230 0 1 {name=l49 lab=sn}
C {lab_pin.sym} 720 200 0 1 {name=l50 lab=vdd}
C {res.sym} 1000 200 0 0 {name=Rst m=1 value="\{1meg*rfac\}"}
C {lab_pin.sym} 1000 170 0 0 {name=l51 lab=sn}
C {lab_pin.sym} 1000 230 0 0 {name=l52 lab=vss}
C {pfet.sym} 1300 200 0 0 {name=Npst model=pmos_lvt nfin=1}
C {lab_pin.sym} 1320 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 1280 200 0 0 {name=l54 lab=sn}
C {lab_pin.sym} 1320 230 0 1 {name=l55 lab=a}
C {lab_pin.sym} 1320 200 0 1 {name=l56 lab=vdd}
T {source resistors of about 0.1 v cut the pmos mirrors' mismatch share of the tail current by about 2.5} -240 -760 0 0 0.2 0.2 {}
C {res.sym} -300 -700 0 0 {name=Rs1 m=1 value="\{1.6k*rfac\}"}
C {lab_pin.sym} -300 -730 0 0 {name=l67 lab=vdd}
C {lab_pin.sym} -300 -670 0 0 {name=l68 lab=ps1}
C {res.sym} 100 -700 0 0 {name=Rs2 m=1 value="\{1.6k*rfac\}"}
C {lab_pin.sym} 100 -730 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 100 -670 0 0 {name=l70 lab=ps2}
C {res.sym} 400 -700 0 0 {name=Rs3 m=4 value="\{1.6k*rfac\}"}
C {lab_pin.sym} 400 -730 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 400 -670 0 0 {name=l72 lab=ps3}
