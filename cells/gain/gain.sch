v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {the offset loop senses the output and pulls current from the inputs, which are the combiner's load, so it corrects the combiner and this stage together} -460 -560 0 0 0.25 0.25 {}
T {the loop filter sits at the aux gates, so the preamp's own noise is filtered as well, and both filter caps are floating, so the common mode follows the bias at power-up} -460 -530 0 0 0.25 0.25 {}
T {950 ohm into about 12 fF of slicer and own load gives 14 GHz} -360 -460 0 0 0.2 0.2 {}
T {48 fins at 3.7 uA a fin give gm/id near 15, for a gain of 2.5 from a 0.17 V drop} -400 -255 0 0 0.2 0.2 {}
T {matches Nip} -160 -255 0 0 0.2 0.2 {}
T {standard tail, 36 fins, 0.36 mA} -280 -115 0 0 0.2 0.2 {}
T {1 Mohm a side into 0.2 pF across, a 0.4 MHz pole that takes the data out ahead of the preamp and keeps it linear} 220 -460 0 0 0.2 0.2 {}
T {12 kohm at 10 uA leaves the input pair saturated at ss, gain near 4} 580 -460 0 0 0.2 0.2 {}
T {192 fins a side, whose 2 mV sigma of offset is what the loop leaves at the output} 540 -255 0 0 0.2 0.2 {}
T {matches Npp} 780 -255 0 0 0.2 0.2 {}
T {8 fins, whose current rpt sets} 660 -115 0 0 0.2 0.2 {}
T {aux pair, 48 fins at 3.3 uA a fin} 1020 -255 0 0 0.2 0.2 {}
T {matches Nap} 1260 -255 0 0 0.2 0.2 {}
T {standard tail, 32 fins, 0.32 mA drawn from y} 1140 -115 0 0 0.2 0.2 {}
T {second stage, 16 kohm at 10 uA for a gain near 4.5, aux gates near 0.54 V} 580 -760 0 0 0.2 0.2 {}
T {16 fins at 0.6 uA a fin, weak inversion} 540 -555 0 0 0.2 0.2 {}
T {matches N2p} 780 -555 0 0 0.2 0.2 {}
T {8 fins, whose current r2t sets} 660 -415 0 0 0.2 0.2 {}
T {3 Mohm a side into 8 pF across, a 3.3 kHz pole before a loop gain of 16 at tt and 4.7 at ss with the passives at 0.85, so the corner seen by the data is 50 kHz at tt and 24 to 69 kHz over the corners and passives. the cap holds the aux gates still at the data rate} 1000 -760 0 0 0.2 0.2 {}
T {5.6 kohm under the sense tail. its drop is the vgs step from vbn's 10 uA a fin, which grows with heat, so the current rises where the resistors are low and the die hot (17 uA at tt, 23 uA at ss, 110 C with the passives at 0.85). the two sense stages then lose 21% of their gain from the passives at 1.15 to 0.85 at ss, against 41% on bare tails, whose loop gain fell faster than the filter's rc} 800 -60 0 0 0.2 0.2 {}
T {as rpt, for the second stage. at ss the aux gates sit near 0.50 V, which leaves the aux tail 11 mV above its saturation voltage} 800 -360 0 0 0.2 0.2 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {opin.sym} -700 -320 0 0 {name=p3 lab=outp}
C {opin.sym} -700 -280 0 0 {name=p4 lab=outn}
C {ipin.sym} -700 -240 0 0 {name=p5 lab=vbn}
C {iopin.sym} -700 -200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -700 -160 0 0 {name=p7 lab=vss}
C {res.sym} -380 -450 0 0 {name=Rlp m=1 value="\{950*rfac\}"}
C {lab_pin.sym} -380 -480 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} -380 -420 0 0 {name=l2 lab=outp}
C {res.sym} -260 -450 0 0 {name=Rln m=1 value="\{950*rfac\}"}
C {lab_pin.sym} -260 -480 0 0 {name=l3 lab=vdd}
C {lab_pin.sym} -260 -420 0 0 {name=l4 lab=outn}
C {nfet.sym} -380 -300 0 0 {name=Nip model=nmos_slvt nfin=48}
C {lab_pin.sym} -360 -330 0 1 {name=l5 lab=outn}
C {lab_pin.sym} -400 -300 0 0 {name=l6 lab=inp}
C {lab_pin.sym} -360 -270 0 1 {name=l7 lab=tail}
C {lab_pin.sym} -360 -300 0 1 {name=l8 lab=vss}
C {nfet.sym} -140 -300 0 0 {name=Nin model=nmos_slvt nfin=48}
C {lab_pin.sym} -120 -330 0 1 {name=l9 lab=outp}
C {lab_pin.sym} -160 -300 0 0 {name=l10 lab=inn}
C {lab_pin.sym} -120 -270 0 1 {name=l11 lab=tail}
C {lab_pin.sym} -120 -300 0 1 {name=l12 lab=vss}
C {nfet.sym} -260 -160 0 0 {name=Ntail model=nmos_lvt nfin=36}
C {lab_pin.sym} -240 -190 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -280 -160 0 0 {name=l14 lab=vbn}
C {lab_pin.sym} -240 -130 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -240 -160 0 1 {name=l16 lab=vss}
C {res.sym} 200 -450 0 0 {name=Rmp m=1 value="\{1meg*rfac\}"}
C {lab_pin.sym} 200 -480 0 0 {name=l17 lab=outp}
C {lab_pin.sym} 200 -420 0 0 {name=l18 lab=mp}
C {res.sym} 320 -450 0 0 {name=Rmn m=1 value="\{1meg*rfac\}"}
C {lab_pin.sym} 320 -480 0 0 {name=l19 lab=outn}
C {lab_pin.sym} 320 -420 0 0 {name=l20 lab=mn}
C {capa.sym} 260 -350 0 0 {name=Cm m=1 value="\{0.2p*cfac\}"}
C {lab_pin.sym} 260 -380 0 0 {name=l21 lab=mp}
C {lab_pin.sym} 260 -320 0 0 {name=l22 lab=mn}
C {res.sym} 560 -450 0 0 {name=Rap m=1 value="\{12k*rfac\}"}
C {lab_pin.sym} 560 -480 0 0 {name=l25 lab=vdd}
C {lab_pin.sym} 560 -420 0 0 {name=l26 lab=ap}
C {res.sym} 680 -450 0 0 {name=Ran m=1 value="\{12k*rfac\}"}
C {lab_pin.sym} 680 -480 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 680 -420 0 0 {name=l28 lab=an}
C {nfet.sym} 560 -300 0 0 {name=Npp model=nmos_lvt nfin=192}
C {lab_pin.sym} 580 -330 0 1 {name=l29 lab=an}
C {lab_pin.sym} 540 -300 0 0 {name=l30 lab=mp}
C {lab_pin.sym} 580 -270 0 1 {name=l31 lab=pre}
C {lab_pin.sym} 580 -300 0 1 {name=l32 lab=vss}
C {nfet.sym} 800 -300 0 0 {name=Npn model=nmos_lvt nfin=192}
C {lab_pin.sym} 820 -330 0 1 {name=l33 lab=ap}
C {lab_pin.sym} 780 -300 0 0 {name=l34 lab=mn}
C {lab_pin.sym} 820 -270 0 1 {name=l35 lab=pre}
C {lab_pin.sym} 820 -300 0 1 {name=l36 lab=vss}
C {nfet.sym} 680 -160 0 0 {name=Npt model=nmos_lvt nfin=8}
C {lab_pin.sym} 700 -190 0 1 {name=l37 lab=pre}
C {lab_pin.sym} 660 -160 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 700 -130 0 1 {name=l39 lab=pts}
C {lab_pin.sym} 700 -160 0 1 {name=l40 lab=vss}
C {res.sym} 780 -100 0 0 {name=Rpt m=1 value="\{5.6k*rfac\}"}
C {lab_pin.sym} 780 -130 0 0 {name=l111 lab=pts}
C {lab_pin.sym} 780 -70 0 0 {name=l112 lab=vss}
C {nfet.sym} 1040 -300 0 0 {name=Nap model=nmos_lvt nfin=48}
C {lab_pin.sym} 1060 -330 0 1 {name=l41 lab=inp}
C {lab_pin.sym} 1020 -300 0 0 {name=l42 lab=fp}
C {lab_pin.sym} 1060 -270 0 1 {name=l43 lab=aux}
C {lab_pin.sym} 1060 -300 0 1 {name=l44 lab=vss}
C {nfet.sym} 1280 -300 0 0 {name=Nan model=nmos_lvt nfin=48}
C {lab_pin.sym} 1300 -330 0 1 {name=l45 lab=inn}
C {lab_pin.sym} 1260 -300 0 0 {name=l46 lab=fn}
C {lab_pin.sym} 1300 -270 0 1 {name=l47 lab=aux}
C {lab_pin.sym} 1300 -300 0 1 {name=l48 lab=vss}
C {nfet.sym} 1160 -160 0 0 {name=Nat model=nmos_lvt nfin=32}
C {lab_pin.sym} 1180 -190 0 1 {name=l49 lab=aux}
C {lab_pin.sym} 1140 -160 0 0 {name=l50 lab=vbn}
C {lab_pin.sym} 1180 -130 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 1180 -160 0 1 {name=l52 lab=vss}
C {res.sym} 560 -750 0 0 {name=R2p m=1 value="\{16k*rfac\}"}
C {lab_pin.sym} 560 -780 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 560 -720 0 0 {name=l54 lab=bp}
C {res.sym} 680 -750 0 0 {name=R2n m=1 value="\{16k*rfac\}"}
C {lab_pin.sym} 680 -780 0 0 {name=l55 lab=vdd}
C {lab_pin.sym} 680 -720 0 0 {name=l56 lab=bn}
C {nfet.sym} 560 -600 0 0 {name=N2p model=nmos_lvt nfin=16}
C {lab_pin.sym} 580 -630 0 1 {name=l57 lab=bp}
C {lab_pin.sym} 540 -600 0 0 {name=l58 lab=an}
C {lab_pin.sym} 580 -570 0 1 {name=l59 lab=sec}
C {lab_pin.sym} 580 -600 0 1 {name=l60 lab=vss}
C {nfet.sym} 800 -600 0 0 {name=N2n model=nmos_lvt nfin=16}
C {lab_pin.sym} 820 -630 0 1 {name=l61 lab=bn}
C {lab_pin.sym} 780 -600 0 0 {name=l62 lab=ap}
C {lab_pin.sym} 820 -570 0 1 {name=l63 lab=sec}
C {lab_pin.sym} 820 -600 0 1 {name=l64 lab=vss}
C {nfet.sym} 680 -460 0 0 {name=N2t model=nmos_lvt nfin=8}
C {lab_pin.sym} 700 -490 0 1 {name=l65 lab=sec}
C {lab_pin.sym} 660 -460 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 700 -430 0 1 {name=l67 lab=sts}
C {lab_pin.sym} 700 -460 0 1 {name=l68 lab=vss}
C {res.sym} 780 -400 0 0 {name=R2t m=1 value="\{5.6k*rfac\}"}
C {lab_pin.sym} 780 -430 0 0 {name=l113 lab=sts}
C {lab_pin.sym} 780 -370 0 0 {name=l114 lab=vss}
C {res.sym} 1040 -700 0 0 {name=Rfp m=1 value="\{3meg*rfac\}"}
C {lab_pin.sym} 1040 -730 0 0 {name=l69 lab=bp}
C {lab_pin.sym} 1040 -670 0 0 {name=l70 lab=fp}
C {res.sym} 1280 -700 0 0 {name=Rfn m=1 value="\{3meg*rfac\}"}
C {lab_pin.sym} 1280 -730 0 0 {name=l71 lab=bn}
C {lab_pin.sym} 1280 -670 0 0 {name=l72 lab=fn}
C {capa.sym} 1160 -600 0 0 {name=Cf m=1 value="\{8p*cfac\}"}
C {lab_pin.sym} 1160 -630 0 0 {name=l73 lab=fp}
C {lab_pin.sym} 1160 -570 0 0 {name=l74 lab=fn}
