v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -360 0 0 {name=p2 lab=vcm}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=senp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=senn}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=injp}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=injn}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {quarter-scale half stage: the drop of a stage load with its bleed, which sets the common mode of section inputs and bleed cascodes} 460 280 0 0 0.2 0.2 {}
C {res.sym} 400 340 0 0 {name=Rdummy m=1 value="\{2.025k*rfac\}"}
C {lab_pin.sym} 400 310 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 400 370 0 0 {name=l30 lab=rip}
T {375 ohm twice at about 72 ua keeps the level of the replica it once served, which the stages were sized around} 1160 280 0 0 0.2 0.2 {}
C {res.sym} 1100 340 0 0 {name=Rstep_p m=1 value="\{375*rfac\}"}
C {lab_pin.sym} 1100 310 0 0 {name=l31 lab=rip}
C {lab_pin.sym} 1100 370 0 0 {name=l32 lab=vcm}
C {res.sym} -300 560 0 0 {name=Rstep_n m=1 value="\{375*rfac\}"}
C {lab_pin.sym} -300 530 0 0 {name=l33 lab=vcm}
C {lab_pin.sym} -300 590 0 0 {name=l34 lab=rin}
T {input device and tail at a quarter of a stage, so the level tracks the stage current} 460 500 0 0 0.2 0.2 {}
C {nfet.sym} 400 560 0 0 {name=Ndummy_in model=nmos_lvt nfin=14}
C {lab_pin.sym} 420 530 0 1 {name=l35 lab=rin}
C {lab_pin.sym} 380 560 0 0 {name=l36 lab=vcm}
C {lab_pin.sym} 420 590 0 1 {name=l37 lab=dummy_s}
C {lab_pin.sym} 420 560 0 1 {name=l38 lab=vss}
C {nfet.sym} 1100 560 0 0 {name=Ndummy_tail model=nmos_lvt nfin=7}
C {lab_pin.sym} 1120 530 0 1 {name=l39 lab=dummy_s}
C {lab_pin.sym} 1080 560 0 0 {name=l40 lab=vbn}
C {lab_pin.sym} 1120 590 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1120 560 0 1 {name=l42 lab=vss}
T {500 kohm hides the sense pair's gate and miller capacitance from the section output. With them it makes a pole near 3 mhz, far above the loop's corner} 460 720 0 0 0.2 0.2 {}
C {res.sym} 400 780 0 0 {name=Rsense_p m=1 value="\{500k*rfac\}"}
C {lab_pin.sym} 400 750 0 0 {name=l47 lab=senp}
C {lab_pin.sym} 400 810 0 0 {name=l48 lab=sense_gp}
C {res.sym} 1100 780 0 0 {name=Rsense_n m=1 value="\{500k*rfac\}"}
C {lab_pin.sym} 1100 750 0 0 {name=l49 lab=senn}
C {lab_pin.sym} 1100 810 0 0 {name=l50 lab=sense_gn}
T {512 fins a side hold the pair's offset near 1.3 mv (1 sigma), most of what the loop leaves on the section output. The sram flavor's higher threshold lowers the tail node, so the loads can drop 0.2 v at ss} 460 940 0 0 0.2 0.2 {}
C {nfet.sym} 400 1000 0 0 {name=Nsense_p model=nmos_sram nfin=512}
C {lab_pin.sym} 420 970 0 1 {name=l51 lab=first_n}
C {lab_pin.sym} 380 1000 0 0 {name=l52 lab=sense_gp}
C {lab_pin.sym} 420 1030 0 1 {name=l53 lab=first_s}
C {lab_pin.sym} 420 1000 0 1 {name=l54 lab=vss}
C {nfet.sym} 1100 1000 0 0 {name=Nsense_n model=nmos_sram nfin=512}
C {lab_pin.sym} 1120 970 0 1 {name=l55 lab=first_p}
C {lab_pin.sym} 1080 1000 0 0 {name=l56 lab=sense_gn}
C {lab_pin.sym} 1120 1030 0 1 {name=l57 lab=first_s}
C {lab_pin.sym} 1120 1000 0 1 {name=l58 lab=vss}
T {about 10 ua puts the pair deep in weak inversion, where its gain follows the tail current. eight fins over 14 kohm hold that current within about 4% (1 sigma) of mismatch, where one bare fin let it move by 2 to 1 across the seeds} -240 1160 0 0 0.2 0.2 {}
C {nfet.sym} -300 1220 0 0 {name=Nsense_tail model=nmos_lvt nfin=8}
C {lab_pin.sym} -280 1190 0 1 {name=l59 lab=first_s}
C {lab_pin.sym} -320 1220 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} -280 1250 0 1 {name=l61 lab=sense_r}
C {lab_pin.sym} -280 1220 0 1 {name=l62 lab=vss}
C {res.sym} -100 1220 0 0 {name=Rsense_tail m=1 value="\{14k*rfac\}"}
C {lab_pin.sym} -100 1190 0 0 {name=l199 lab=sense_r}
C {lab_pin.sym} -100 1250 0 0 {name=l200 lab=vss}
T {40 kohm gives a gain near 6 with the pair still in saturation at ss} 460 1160 0 0 0.2 0.2 {}
C {res.sym} 400 1220 0 0 {name=Rfirst_p m=1 value="\{40k*rfac\}"}
C {lab_pin.sym} 400 1190 0 0 {name=l63 lab=vdd}
C {lab_pin.sym} 400 1250 0 0 {name=l64 lab=first_p}
C {res.sym} 1100 1220 0 0 {name=Rfirst_n m=1 value="\{40k*rfac\}"}
C {lab_pin.sym} 1100 1190 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 1100 1250 0 0 {name=l66 lab=first_n}
T {64 fins keep this pair's offset, divided by the first gain, near 0.6 mv (1 sigma)} 460 1380 0 0 0.2 0.2 {}
C {nfet.sym} 400 1440 0 0 {name=Nsecond_p model=nmos_lvt nfin=64}
C {lab_pin.sym} 420 1410 0 1 {name=l67 lab=second_n}
C {lab_pin.sym} 380 1440 0 0 {name=l68 lab=first_p}
C {lab_pin.sym} 420 1470 0 1 {name=l69 lab=second_s}
C {lab_pin.sym} 420 1440 0 1 {name=l70 lab=vss}
C {nfet.sym} 1100 1440 0 0 {name=Nsecond_n model=nmos_lvt nfin=64}
C {lab_pin.sym} 1120 1410 0 1 {name=l71 lab=second_p}
C {lab_pin.sym} 1080 1440 0 0 {name=l72 lab=first_n}
C {lab_pin.sym} 1120 1470 0 1 {name=l81 lab=second_s}
C {lab_pin.sym} 1120 1440 0 1 {name=l82 lab=vss}
T {eight fins over 14 kohm run in weak inversion, so the tail current rises at ss and holds this stage's gain against the heat. the fins and the drop keep its mismatch near 3% (1 sigma)} -240 1600 0 0 0.2 0.2 {}
C {nfet.sym} -300 1660 0 0 {name=Nsecond_tail model=nmos_lvt nfin=8}
C {lab_pin.sym} -280 1630 0 1 {name=l83 lab=second_s}
C {lab_pin.sym} -320 1660 0 0 {name=l84 lab=vbn}
C {lab_pin.sym} -280 1690 0 1 {name=l85 lab=second_r}
C {lab_pin.sym} -280 1660 0 1 {name=l86 lab=vss}
C {res.sym} 400 1660 0 0 {name=Rsecond_tail m=1 value="\{14k*rfac\}"}
C {lab_pin.sym} 400 1630 0 0 {name=l87 lab=second_r}
C {lab_pin.sym} 400 1690 0 0 {name=l88 lab=vss}
T {30 kohm, a gain near 5, keeps the offset pair's gates high enough for its tail to stay in saturation at ss} 1160 1600 0 0 0.2 0.2 {}
C {res.sym} 1100 1660 0 0 {name=Rsecond_p m=1 value="\{30k*rfac\}"}
C {lab_pin.sym} 1100 1630 0 0 {name=l89 lab=vdd}
C {lab_pin.sym} 1100 1690 0 0 {name=l90 lab=second_p}
C {res.sym} 1100 1880 0 0 {name=Rsecond_n m=1 value="\{30k*rfac\}"}
C {lab_pin.sym} 1100 1850 0 0 {name=l91 lab=vdd}
C {lab_pin.sym} 1100 1910 0 0 {name=l92 lab=second_n}
T {2 mohm twice with 4.1 pf puts the filter pole near 9.6 khz. With a loop gain near 10 the closed-loop corner lands near 100 khz at tt, and stays within 50 to 150 khz at ss and ff} -240 1820 0 0 0.2 0.2 {}
C {res.sym} -300 1880 0 0 {name=Rfilter_p m=1 value="\{2meg*rfac\}"}
C {lab_pin.sym} -300 1850 0 0 {name=l93 lab=second_p}
C {lab_pin.sym} -300 1910 0 0 {name=l94 lab=aux_gp}
C {res.sym} 400 1880 0 0 {name=Rfilter_n m=1 value="\{2meg*rfac\}"}
C {lab_pin.sym} 400 1850 0 0 {name=l95 lab=second_n}
C {lab_pin.sym} 400 1910 0 0 {name=l96 lab=aux_gn}
C {capa.sym} -300 2100 0 0 {name=Cfilter m=1 value="\{4.1p*cfac\}"}
C {lab_pin.sym} -300 2070 0 0 {name=l97 lab=aux_gp}
C {lab_pin.sym} -300 2130 0 0 {name=l98 lab=aux_gn}
T {offset pair on the first stage output, 80 ua, the same current as the bleed it stands in for} -240 3580 0 0 0.2 0.2 {}
C {nfet.sym} -300 3640 0 0 {name=Naux_p model=nmos_slvt nfin=8}
C {lab_pin.sym} -280 3610 0 1 {name=l177 lab=injp}
C {lab_pin.sym} -320 3640 0 0 {name=l178 lab=aux_gp}
C {lab_pin.sym} -280 3670 0 1 {name=l179 lab=aux_t}
C {lab_pin.sym} -280 3640 0 1 {name=l180 lab=vss}
C {nfet.sym} 400 3640 0 0 {name=Naux_n model=nmos_slvt nfin=8}
C {lab_pin.sym} 420 3610 0 1 {name=l181 lab=injn}
C {lab_pin.sym} 380 3640 0 0 {name=l182 lab=aux_gn}
C {lab_pin.sym} 420 3670 0 1 {name=l183 lab=aux_t}
C {lab_pin.sym} 420 3640 0 1 {name=l184 lab=vss}
C {nfet.sym} 1100 3640 0 0 {name=Naux_tail model=nmos_lvt nfin=8}
C {lab_pin.sym} 1120 3610 0 1 {name=l185 lab=aux_t}
C {lab_pin.sym} 1080 3640 0 0 {name=l186 lab=vbn}
C {lab_pin.sym} 1120 3670 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 1120 3640 0 1 {name=l188 lab=vss}
T {quarter-scale bleed, one fin under a 2-fin cascode at vcm} -240 3800 0 0 0.2 0.2 {}
C {nfet.sym} -300 3860 0 0 {name=Ndummy_bleed model=nmos_slvt nfin=2}
C {lab_pin.sym} -280 3830 0 1 {name=l189 lab=rin}
C {lab_pin.sym} -320 3860 0 0 {name=l190 lab=vcm}
C {lab_pin.sym} -280 3890 0 1 {name=l191 lab=dummy_b}
C {lab_pin.sym} -280 3860 0 1 {name=l192 lab=vss}
C {nfet.sym} 400 3860 0 0 {name=Ndummy_bleed_tail model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 3830 0 1 {name=l193 lab=dummy_b}
C {lab_pin.sym} 380 3860 0 0 {name=l194 lab=vbn}
C {lab_pin.sym} 420 3890 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 420 3860 0 1 {name=l196 lab=vss}
