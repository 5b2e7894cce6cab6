v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {opin.sym} -600 -400 0 0 {name=p1 lab=vctl}
C {opin.sym} -600 -360 0 0 {name=p2 lab=vcm}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=senp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=senn}
C {iopin.sym} -600 -240 0 0 {name=p5 lab=injp}
C {iopin.sym} -600 -200 0 0 {name=p6 lab=injn}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=vbn}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -600 -80 0 0 {name=p9 lab=vss}
T {quarter-scale half stage: the drop of a stage load with its bleed, less half the reference step} 460 280 0 0 0.2 0.2 {}
C {res.sym} 400 340 0 0 {name=Rdummy m=1 value="\{2.025k*rfac\}"}
C {lab_pin.sym} 400 310 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 400 370 0 0 {name=l30 lab=rip}
T {375 ohm twice at about 72 ua gives a 54 mv step. A larger step would shrink the servo's offset error further, but the replica's compression at ss would then lift the line gain past its limit} 1160 280 0 0 0.2 0.2 {}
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
T {replica: every fin count and conductance a quarter of dly_stage, except the loads} 460 720 0 0 0.2 0.2 {}
C {nfet.sym} 400 780 0 0 {name=Nrep_p model=nmos_lvt nfin=14}
C {lab_pin.sym} 420 750 0 1 {name=l47 lab=ron}
C {lab_pin.sym} 380 780 0 0 {name=l48 lab=rip}
C {lab_pin.sym} 420 810 0 1 {name=l49 lab=rep_s1}
C {lab_pin.sym} 420 780 0 1 {name=l50 lab=vss}
C {nfet.sym} 1100 780 0 0 {name=Nrep_n model=nmos_lvt nfin=14}
C {lab_pin.sym} 1120 750 0 1 {name=l51 lab=rop}
C {lab_pin.sym} 1080 780 0 0 {name=l52 lab=rin}
C {lab_pin.sym} 1120 810 0 1 {name=l53 lab=rep_s2}
C {lab_pin.sym} 1120 780 0 1 {name=l54 lab=vss}
C {nfet.sym} -300 1000 0 0 {name=Nrep_tailp model=nmos_lvt nfin=7}
C {lab_pin.sym} -280 970 0 1 {name=l55 lab=rep_s1}
C {lab_pin.sym} -320 1000 0 0 {name=l56 lab=vbn}
C {lab_pin.sym} -280 1030 0 1 {name=l57 lab=vss}
C {lab_pin.sym} -280 1000 0 1 {name=l58 lab=vss}
C {nfet.sym} 400 1000 0 0 {name=Nrep_tailn model=nmos_lvt nfin=7}
C {lab_pin.sym} 420 970 0 1 {name=l59 lab=rep_s2}
C {lab_pin.sym} 380 1000 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 420 1030 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 420 1000 0 1 {name=l62 lab=vss}
C {res.sym} 1100 1000 0 0 {name=Rrep_deg m=1 value="\{6.4k*rfac\}"}
C {lab_pin.sym} 1100 970 0 0 {name=l63 lab=rep_s1}
C {lab_pin.sym} 1100 1030 0 0 {name=l64 lab=rep_s2}
C {nfet.sym} -300 1220 0 0 {name=Nrep_deg model=nmos_slvt nfin=16}
C {lab_pin.sym} -280 1190 0 1 {name=l65 lab=rep_s1}
C {lab_pin.sym} -320 1220 0 0 {name=l66 lab=vctl}
C {lab_pin.sym} -280 1250 0 1 {name=l67 lab=rep_s2}
C {lab_pin.sym} -280 1220 0 1 {name=l68 lab=vss}
T {2.40k puts the line gain at one at tt and ss, with the offset pair's output conductance on the first stage and the replica's compression at the step both counted} 460 1160 0 0 0.2 0.2 {}
C {res.sym} 400 1220 0 0 {name=Rrep_loadp m=1 value="\{2.40k*rfac\}"}
C {lab_pin.sym} 400 1190 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 400 1250 0 0 {name=l70 lab=rop}
C {res.sym} 1100 1220 0 0 {name=Rrep_loadn m=1 value="\{2.40k*rfac\}"}
C {lab_pin.sym} 1100 1190 0 0 {name=l71 lab=vdd}
C {lab_pin.sym} 1100 1250 0 0 {name=l72 lab=ron}
T {4 mohm loads the replica by under 0.1%} 1160 1380 0 0 0.2 0.2 {}
C {res.sym} 1100 1440 0 0 {name=Rsense_a1 m=1 value="\{4meg*rfac\}"}
C {lab_pin.sym} 1100 1410 0 0 {name=l81 lab=rop}
C {lab_pin.sym} 1100 1470 0 0 {name=l82 lab=ea}
C {res.sym} -300 1660 0 0 {name=Rsense_a2 m=1 value="\{4meg*rfac\}"}
C {lab_pin.sym} -300 1630 0 0 {name=l83 lab=rin}
C {lab_pin.sym} -300 1690 0 0 {name=l84 lab=ea}
C {res.sym} 400 1660 0 0 {name=Rsense_b1 m=1 value="\{4meg*rfac\}"}
C {lab_pin.sym} 400 1630 0 0 {name=l85 lab=ron}
C {lab_pin.sym} 400 1690 0 0 {name=l86 lab=eb}
C {res.sym} 1100 1660 0 0 {name=Rsense_b2 m=1 value="\{4meg*rfac\}"}
C {lab_pin.sym} 1100 1630 0 0 {name=l87 lab=rip}
C {lab_pin.sym} 1100 1690 0 0 {name=l88 lab=eb}
T {three gains of about 8 in series, well over the 200 that the 54 mv step needs to hold 0.5% a stage} -240 1820 0 0 0.2 0.2 {}
C {nfet.sym} -300 1880 0 0 {name=Nerr1_p model=nmos_lvt nfin=32}
C {lab_pin.sym} -280 1850 0 1 {name=l89 lab=err1_d}
C {lab_pin.sym} -320 1880 0 0 {name=l90 lab=eb}
C {lab_pin.sym} -280 1910 0 1 {name=l91 lab=err1_t}
C {lab_pin.sym} -280 1880 0 1 {name=l92 lab=vss}
C {nfet.sym} 400 1880 0 0 {name=Nerr1_n model=nmos_lvt nfin=32}
C {lab_pin.sym} 420 1850 0 1 {name=l93 lab=err1_o}
C {lab_pin.sym} 380 1880 0 0 {name=l94 lab=ea}
C {lab_pin.sym} 420 1910 0 1 {name=l95 lab=err1_t}
C {lab_pin.sym} 420 1880 0 1 {name=l96 lab=vss}
C {nfet.sym} 1100 1880 0 0 {name=Nerr1_tail model=nmos_lvt nfin=1}
C {lab_pin.sym} 1120 1850 0 1 {name=l97 lab=err1_t}
C {lab_pin.sym} 1080 1880 0 0 {name=l98 lab=vbn}
C {lab_pin.sym} 1120 1910 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 1120 1880 0 1 {name=l100 lab=vss}
T {32-fin inputs and 8-fin loads bring the offset near 9 mv (1 sigma). Larger loads add a systematic gain error at ss, 1.4% a section with 16 fins} -240 2040 0 0 0.2 0.2 {}
C {pfet.sym} -300 2100 0 0 {name=Nerr1_diode model=pmos_lvt nfin=8}
C {lab_pin.sym} -280 2130 0 1 {name=l101 lab=err1_d}
C {lab_pin.sym} -320 2100 0 0 {name=l102 lab=err1_d}
C {lab_pin.sym} -280 2070 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} -280 2100 0 1 {name=l104 lab=vdd}
C {pfet.sym} 400 2100 0 0 {name=Nerr1_mirror model=pmos_lvt nfin=8}
C {lab_pin.sym} 420 2130 0 1 {name=l105 lab=err1_o}
C {lab_pin.sym} 380 2100 0 0 {name=l106 lab=err1_d}
C {lab_pin.sym} 420 2070 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 420 2100 0 1 {name=l108 lab=vdd}
T {slvt inputs, because the first stage output sits near 0.45 v. 8 fins halve this stage's share of the offset} 1160 2040 0 0 0.2 0.2 {}
C {nfet.sym} 1100 2100 0 0 {name=Nerr2_p model=nmos_slvt nfin=8}
C {lab_pin.sym} 1120 2070 0 1 {name=l109 lab=err2_d}
C {lab_pin.sym} 1080 2100 0 0 {name=l110 lab=err1_o}
C {lab_pin.sym} 1120 2130 0 1 {name=l111 lab=err2_t}
C {lab_pin.sym} 1120 2100 0 1 {name=l112 lab=vss}
C {nfet.sym} -300 2320 0 0 {name=Nerr2_n model=nmos_slvt nfin=8}
C {lab_pin.sym} -280 2290 0 1 {name=l113 lab=err2_o}
C {lab_pin.sym} -320 2320 0 0 {name=l114 lab=err1_d}
C {lab_pin.sym} -280 2350 0 1 {name=l115 lab=err2_t}
C {lab_pin.sym} -280 2320 0 1 {name=l116 lab=vss}
C {nfet.sym} 400 2320 0 0 {name=Nerr2_tail model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 2290 0 1 {name=l117 lab=err2_t}
C {lab_pin.sym} 380 2320 0 0 {name=l118 lab=vbn}
C {lab_pin.sym} 420 2350 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 420 2320 0 1 {name=l120 lab=vss}
C {pfet.sym} 1100 2320 0 0 {name=Nerr2_diode model=pmos_lvt nfin=2}
C {lab_pin.sym} 1120 2350 0 1 {name=l121 lab=err2_d}
C {lab_pin.sym} 1080 2320 0 0 {name=l122 lab=err2_d}
C {lab_pin.sym} 1120 2290 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1120 2320 0 1 {name=l124 lab=vdd}
C {pfet.sym} -300 2540 0 0 {name=Nerr2_mirror model=pmos_lvt nfin=2}
C {lab_pin.sym} -280 2570 0 1 {name=l125 lab=err2_o}
C {lab_pin.sym} -320 2540 0 0 {name=l126 lab=err2_d}
C {lab_pin.sym} -280 2510 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} -280 2540 0 1 {name=l128 lab=vdd}
C {nfet.sym} 400 2540 0 0 {name=Nerr3_p model=nmos_slvt nfin=4}
C {lab_pin.sym} 420 2510 0 1 {name=l129 lab=err3_d}
C {lab_pin.sym} 380 2540 0 0 {name=l130 lab=err2_o}
C {lab_pin.sym} 420 2570 0 1 {name=l131 lab=err3_t}
C {lab_pin.sym} 420 2540 0 1 {name=l132 lab=vss}
C {nfet.sym} 1100 2540 0 0 {name=Nerr3_n model=nmos_slvt nfin=4}
C {lab_pin.sym} 1120 2510 0 1 {name=l133 lab=vctl}
C {lab_pin.sym} 1080 2540 0 0 {name=l134 lab=err2_d}
C {lab_pin.sym} 1120 2570 0 1 {name=l135 lab=err3_t}
C {lab_pin.sym} 1120 2540 0 1 {name=l136 lab=vss}
C {nfet.sym} -300 2760 0 0 {name=Nerr3_tail model=nmos_lvt nfin=1}
C {lab_pin.sym} -280 2730 0 1 {name=l137 lab=err3_t}
C {lab_pin.sym} -320 2760 0 0 {name=l138 lab=vbn}
C {lab_pin.sym} -280 2790 0 1 {name=l139 lab=vss}
C {lab_pin.sym} -280 2760 0 1 {name=l140 lab=vss}
C {pfet.sym} 400 2760 0 0 {name=Nerr3_diode model=pmos_lvt nfin=2}
C {lab_pin.sym} 420 2790 0 1 {name=l141 lab=err3_d}
C {lab_pin.sym} 380 2760 0 0 {name=l142 lab=err3_d}
C {lab_pin.sym} 420 2730 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 420 2760 0 1 {name=l144 lab=vdd}
C {pfet.sym} 1100 2760 0 0 {name=Nerr3_mirror model=pmos_lvt nfin=2}
C {lab_pin.sym} 1120 2790 0 1 {name=l145 lab=vctl}
C {lab_pin.sym} 1080 2760 0 0 {name=l146 lab=err3_d}
C {lab_pin.sym} 1120 2730 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1120 2760 0 1 {name=l148 lab=vdd}
T {dominant pole of the servo; 10 pf also holds vctl against the gate leakage that the signal modulates} -240 2920 0 0 0.2 0.2 {}
C {capa.sym} -300 2980 0 0 {name=Ccomp m=1 value="\{10p*cfac\}"}
C {lab_pin.sym} -300 2950 0 0 {name=l149 lab=vctl}
C {lab_pin.sym} -300 3010 0 0 {name=l150 lab=vss}
T {offset amplifier on the section output} 460 2920 0 0 0.2 0.2 {}
C {nfet.sym} 400 2980 0 0 {name=Noff_p model=nmos_lvt nfin=4}
C {lab_pin.sym} 420 2950 0 1 {name=l151 lab=off_d}
C {lab_pin.sym} 380 2980 0 0 {name=l152 lab=senp}
C {lab_pin.sym} 420 3010 0 1 {name=l153 lab=off_t}
C {lab_pin.sym} 420 2980 0 1 {name=l154 lab=vss}
C {nfet.sym} 1100 2980 0 0 {name=Noff_n model=nmos_lvt nfin=4}
C {lab_pin.sym} 1120 2950 0 1 {name=l155 lab=off_o}
C {lab_pin.sym} 1080 2980 0 0 {name=l156 lab=senn}
C {lab_pin.sym} 1120 3010 0 1 {name=l157 lab=off_t}
C {lab_pin.sym} 1120 2980 0 1 {name=l158 lab=vss}
C {nfet.sym} -300 3200 0 0 {name=Noff_tail model=nmos_lvt nfin=1}
C {lab_pin.sym} -280 3170 0 1 {name=l159 lab=off_t}
C {lab_pin.sym} -320 3200 0 0 {name=l160 lab=vbn}
C {lab_pin.sym} -280 3230 0 1 {name=l161 lab=vss}
C {lab_pin.sym} -280 3200 0 1 {name=l162 lab=vss}
T {resistor loads, because a mirror output went into triode under mismatch. 60 kohm at 5 ua gives a gain near 3 and holds the output near 0.42 v, where the offset pair's tail stays in saturation at ss} 460 3140 0 0 0.2 0.2 {}
C {res.sym} 400 3200 0 0 {name=Roff_load_p m=1 value="\{60k*rfac\}"}
C {lab_pin.sym} 400 3170 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 400 3230 0 0 {name=l163 lab=off_d}
C {res.sym} 1100 3200 0 0 {name=Roff_load_n m=1 value="\{60k*rfac\}"}
C {lab_pin.sym} 1100 3170 0 0 {name=l169 lab=vdd}
C {lab_pin.sym} 1100 3230 0 0 {name=l167 lab=off_o}
T {500 kohm twice with 5 pf puts the filter near 32 khz, about 85 khz closed loop at tt, well under the line's 0.32 mhz coupling corner} -240 3360 0 0 0.2 0.2 {}
C {res.sym} -300 3420 0 0 {name=Rfilter_p m=1 value="\{500k*rfac\}"}
C {lab_pin.sym} -300 3390 0 0 {name=l171 lab=off_o}
C {lab_pin.sym} -300 3450 0 0 {name=l172 lab=aux_gp}
C {res.sym} 400 3420 0 0 {name=Rfilter_n m=1 value="\{500k*rfac\}"}
C {lab_pin.sym} 400 3390 0 0 {name=l173 lab=off_d}
C {lab_pin.sym} 400 3450 0 0 {name=l174 lab=aux_gn}
C {capa.sym} 1100 3420 0 0 {name=Cfilter m=1 value="\{5p*cfac\}"}
C {lab_pin.sym} 1100 3390 0 0 {name=l175 lab=aux_gp}
C {lab_pin.sym} 1100 3450 0 0 {name=l176 lab=aux_gn}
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
T {quarter-scale bleeds, one fin a side under a 2-fin cascode at vcm} -240 3800 0 0 0.2 0.2 {}
C {nfet.sym} -300 3860 0 0 {name=Ndummy_bleed,Nrep_bleedp,Nrep_bleedn model=nmos_slvt nfin=2}
C {lab_pin.sym} -280 3830 0 1 {name=l189 lab=rin,rop,ron}
C {lab_pin.sym} -320 3860 0 0 {name=l190 lab=vcm}
C {lab_pin.sym} -280 3890 0 1 {name=l191 lab=dummy_b,rep_bp,rep_bn}
C {lab_pin.sym} -280 3860 0 1 {name=l192 lab=vss}
C {nfet.sym} 400 3860 0 0 {name=Ndummy_bleed_tail,Nrep_bleed_tailp,Nrep_bleed_tailn model=nmos_lvt nfin=1}
C {lab_pin.sym} 420 3830 0 1 {name=l193 lab=dummy_b,rep_bp,rep_bn}
C {lab_pin.sym} 380 3860 0 0 {name=l194 lab=vbn}
C {lab_pin.sym} 420 3890 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 420 3860 0 1 {name=l196 lab=vss}
