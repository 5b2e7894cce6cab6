v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {each bit is one pair with its own tail at the same density, so the weight is linear in the code} -460 -900 0 0 0.25 0.25 {}
T {sign and bit act on the pair's gates. the pass switches connect them to inp and inn straight or crossed, or the pull-downs hold them at vss and the idle tail starves} -460 -870 0 0 0.25 0.25 {}
T {one pair a bit puts half the drains of a cross-quad on y, and the drain junctions of idle bits set the combiner's bandwidth} -460 -840 0 0 0.25 0.25 {}
T {straight (sign = 0) adds the input in phase with y. st is nand(b, signb) and cr is nand(b, sign), low while their pass switches conduct} -460 -810 0 0 0.25 0.25 {}
T {the devices stay in this order, since the ffe offset run draws mismatch line by line and a new order moves the draws to other devices} -460 -780 0 0 0.25 0.25 {}
C {ipin.sym} -700 -400 0 0 {name=p1 lab=inp}
C {ipin.sym} -700 -360 0 0 {name=p2 lab=inn}
C {ipin.sym} -700 -320 0 0 {name=p3 lab=b[0..3]}
C {ipin.sym} -700 -280 0 0 {name=p4 lab=sign}
C {opin.sym} -700 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -700 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -700 -160 0 0 {name=p7 lab=vbn}
C {iopin.sym} -700 -120 0 0 {name=p8 lab=vdd}
C {iopin.sym} -700 -80 0 0 {name=p9 lab=vss}
T {sign inverter, static} -440 -155 0 0 0.2 0.2 {}
C {pfet.sym} -420 -200 0 0 {name=Ninvp model=pmos_lvt nfin=1}
C {lab_pin.sym} -400 -230 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -440 -200 0 0 {name=l2 lab=sign}
C {lab_pin.sym} -400 -170 0 1 {name=l3 lab=signb}
C {lab_pin.sym} -400 -200 0 1 {name=l4 lab=vdd}
C {nfet.sym} -420 -60 0 0 {name=Ninvn model=nmos_lvt nfin=1}
C {lab_pin.sym} -400 -90 0 1 {name=l5 lab=signb}
C {lab_pin.sym} -440 -60 0 0 {name=l6 lab=sign}
C {lab_pin.sym} -400 -30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} -400 -60 0 1 {name=l8 lab=vss}
T {bit 0, one unit, 150 uA at tt} -160 -700 0 0 0.25 0.25 {}
T {12 fins a unit at 6.3 uA a fin at tt, lvt to leave the pair 0.2 V of drain voltage with x at 0.67 V} -160 -535 0 0 0.2 0.2 {}
C {nfet.sym} -140 -580 0 0 {name=Nap0,Nan0 model=nmos_lvt nfin=12}
C {lab_pin.sym} -120 -610 0 1 {name=l9 lab=outn,outp}
C {lab_pin.sym} -160 -580 0 0 {name=l10 lab=gp0,gn0}
C {lab_pin.sym} -120 -550 0 1 {name=l11 lab=s0}
C {lab_pin.sym} -120 -580 0 1 {name=l12 lab=vss}
T {16 fins a unit, as the reference diode} 160 -615 0 0 0.2 0.2 {}
C {nfet.sym} 180 -580 0 0 {name=Ntail0 model=nmos_lvt nfin=16}
C {lab_pin.sym} 200 -610 0 1 {name=l13 lab=s0}
C {lab_pin.sym} 160 -580 0 0 {name=l14 lab=vbc}
C {lab_pin.sym} 200 -550 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 200 -580 0 1 {name=l16 lab=vss}
T {slvt pass, 6 fins a unit put the gate pole near 80 GHz with x at 0.5 V, the weakest drive} -160 -395 0 0 0.2 0.2 {}
C {pfet.sym} -140 -440 0 0 {name=Nsp0,Nsn0,Nxp0,Nxn0 model=pmos_slvt nfin=6}
C {lab_pin.sym} -120 -470 0 1 {name=l17 lab=inp,inn,inn,inp}
C {lab_pin.sym} -160 -440 0 0 {name=l18 lab=st0,st0,cr0,cr0}
C {lab_pin.sym} -120 -410 0 1 {name=l19 lab=gp0,gn0,gp0,gn0}
C {lab_pin.sym} -120 -440 0 1 {name=l20 lab=vdd}
T {pull-downs and select logic, one fin each, static} 160 -475 0 0 0.2 0.2 {}
C {nfet.sym} 180 -440 0 0 {name=Ndp0,Ndn0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 200 -470 0 1 {name=l21 lab=gp0,gn0}
C {lab_pin.sym} 160 -440 0 0 {name=l22 lab=off0}
C {lab_pin.sym} 200 -410 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 200 -440 0 1 {name=l24 lab=vss}
C {pfet.sym} -140 -300 0 0 {name=Nstp0,Nstq0 model=pmos_lvt nfin=1}
C {lab_pin.sym} -120 -330 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} -160 -300 0 0 {name=l26 lab=b0,signb}
C {lab_pin.sym} -120 -270 0 1 {name=l27 lab=st0}
C {lab_pin.sym} -120 -300 0 1 {name=l28 lab=vdd}
C {nfet.sym} 180 -300 0 0 {name=Nstn0,Nsto0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 200 -330 0 1 {name=l29 lab=st0,stm0}
C {lab_pin.sym} 160 -300 0 0 {name=l30 lab=b0,signb}
C {lab_pin.sym} 200 -270 0 1 {name=l31 lab=stm0,vss}
C {lab_pin.sym} 200 -300 0 1 {name=l32 lab=vss}
C {pfet.sym} -140 -160 0 0 {name=Ncrp0,Ncrq0 model=pmos_lvt nfin=1}
C {lab_pin.sym} -120 -190 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} -160 -160 0 0 {name=l34 lab=b0,sign}
C {lab_pin.sym} -120 -130 0 1 {name=l35 lab=cr0}
C {lab_pin.sym} -120 -160 0 1 {name=l36 lab=vdd}
C {nfet.sym} 180 -160 0 0 {name=Ncrn0,Ncro0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 200 -190 0 1 {name=l37 lab=cr0,crm0}
C {lab_pin.sym} 160 -160 0 0 {name=l38 lab=b0,sign}
C {lab_pin.sym} 200 -130 0 1 {name=l39 lab=crm0,vss}
C {lab_pin.sym} 200 -160 0 1 {name=l40 lab=vss}
C {pfet.sym} -140 -20 0 0 {name=Nofp0 model=pmos_lvt nfin=1}
C {lab_pin.sym} -120 -50 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} -160 -20 0 0 {name=l42 lab=b0}
C {lab_pin.sym} -120 10 0 1 {name=l43 lab=off0}
C {lab_pin.sym} -120 -20 0 1 {name=l44 lab=vdd}
C {nfet.sym} 180 -20 0 0 {name=Nofn0 model=nmos_lvt nfin=1}
C {lab_pin.sym} 200 -50 0 1 {name=l45 lab=off0}
C {lab_pin.sym} 160 -20 0 0 {name=l46 lab=b0}
C {lab_pin.sym} 200 10 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 200 -20 0 1 {name=l48 lab=vss}
T {bit 1, two units} 480 -700 0 0 0.25 0.25 {}
T {24 fins, bit 0 per unit} 480 -535 0 0 0.2 0.2 {}
C {nfet.sym} 500 -580 0 0 {name=Nap1,Nan1 model=nmos_lvt nfin=24}
C {lab_pin.sym} 520 -610 0 1 {name=l49 lab=outn,outp}
C {lab_pin.sym} 480 -580 0 0 {name=l50 lab=gp1,gn1}
C {lab_pin.sym} 520 -550 0 1 {name=l51 lab=s1}
C {lab_pin.sym} 520 -580 0 1 {name=l52 lab=vss}
T {32 fins, bit 0 per unit} 800 -615 0 0 0.2 0.2 {}
C {nfet.sym} 820 -580 0 0 {name=Ntail1 model=nmos_lvt nfin=32}
C {lab_pin.sym} 840 -610 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 800 -580 0 0 {name=l54 lab=vbc}
C {lab_pin.sym} 840 -550 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 840 -580 0 1 {name=l56 lab=vss}
T {12 fins, bit 0 per unit} 480 -395 0 0 0.2 0.2 {}
C {pfet.sym} 500 -440 0 0 {name=Nsp1,Nsn1,Nxp1,Nxn1 model=pmos_slvt nfin=12}
C {lab_pin.sym} 520 -470 0 1 {name=l57 lab=inp,inn,inn,inp}
C {lab_pin.sym} 480 -440 0 0 {name=l58 lab=st1,st1,cr1,cr1}
C {lab_pin.sym} 520 -410 0 1 {name=l59 lab=gp1,gn1,gp1,gn1}
C {lab_pin.sym} 520 -440 0 1 {name=l60 lab=vdd}
T {one fin each, as bit 0} 800 -475 0 0 0.2 0.2 {}
C {nfet.sym} 820 -440 0 0 {name=Ndp1,Ndn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 840 -470 0 1 {name=l61 lab=gp1,gn1}
C {lab_pin.sym} 800 -440 0 0 {name=l62 lab=off1}
C {lab_pin.sym} 840 -410 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 840 -440 0 1 {name=l64 lab=vss}
C {pfet.sym} 500 -300 0 0 {name=Nstp1,Nstq1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 -330 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 480 -300 0 0 {name=l66 lab=b1,signb}
C {lab_pin.sym} 520 -270 0 1 {name=l67 lab=st1}
C {lab_pin.sym} 520 -300 0 1 {name=l68 lab=vdd}
C {nfet.sym} 820 -300 0 0 {name=Nstn1,Nsto1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 840 -330 0 1 {name=l69 lab=st1,stm1}
C {lab_pin.sym} 800 -300 0 0 {name=l70 lab=b1,signb}
C {lab_pin.sym} 840 -270 0 1 {name=l71 lab=stm1,vss}
C {lab_pin.sym} 840 -300 0 1 {name=l72 lab=vss}
C {pfet.sym} 500 -160 0 0 {name=Ncrp1,Ncrq1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 -190 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 480 -160 0 0 {name=l74 lab=b1,sign}
C {lab_pin.sym} 520 -130 0 1 {name=l75 lab=cr1}
C {lab_pin.sym} 520 -160 0 1 {name=l76 lab=vdd}
C {nfet.sym} 820 -160 0 0 {name=Ncrn1,Ncro1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 840 -190 0 1 {name=l77 lab=cr1,crm1}
C {lab_pin.sym} 800 -160 0 0 {name=l78 lab=b1,sign}
C {lab_pin.sym} 840 -130 0 1 {name=l79 lab=crm1,vss}
C {lab_pin.sym} 840 -160 0 1 {name=l80 lab=vss}
C {pfet.sym} 500 -20 0 0 {name=Nofp1 model=pmos_lvt nfin=1}
C {lab_pin.sym} 520 -50 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 480 -20 0 0 {name=l82 lab=b1}
C {lab_pin.sym} 520 10 0 1 {name=l83 lab=off1}
C {lab_pin.sym} 520 -20 0 1 {name=l84 lab=vdd}
C {nfet.sym} 820 -20 0 0 {name=Nofn1 model=nmos_lvt nfin=1}
C {lab_pin.sym} 840 -50 0 1 {name=l85 lab=off1}
C {lab_pin.sym} 800 -20 0 0 {name=l86 lab=b1}
C {lab_pin.sym} 840 10 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 840 -20 0 1 {name=l88 lab=vss}
T {bit 2, four units} 1120 -700 0 0 0.25 0.25 {}
T {48 fins, bit 0 per unit} 1120 -535 0 0 0.2 0.2 {}
C {nfet.sym} 1140 -580 0 0 {name=Nap2,Nan2 model=nmos_lvt nfin=48}
C {lab_pin.sym} 1160 -610 0 1 {name=l89 lab=outn,outp}
C {lab_pin.sym} 1120 -580 0 0 {name=l90 lab=gp2,gn2}
C {lab_pin.sym} 1160 -550 0 1 {name=l91 lab=s2}
C {lab_pin.sym} 1160 -580 0 1 {name=l92 lab=vss}
T {64 fins, bit 0 per unit} 1440 -615 0 0 0.2 0.2 {}
C {nfet.sym} 1460 -580 0 0 {name=Ntail2 model=nmos_lvt nfin=64}
C {lab_pin.sym} 1480 -610 0 1 {name=l93 lab=s2}
C {lab_pin.sym} 1440 -580 0 0 {name=l94 lab=vbc}
C {lab_pin.sym} 1480 -550 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1480 -580 0 1 {name=l96 lab=vss}
T {24 fins, bit 0 per unit} 1120 -395 0 0 0.2 0.2 {}
C {pfet.sym} 1140 -440 0 0 {name=Nsp2,Nsn2,Nxp2,Nxn2 model=pmos_slvt nfin=24}
C {lab_pin.sym} 1160 -470 0 1 {name=l97 lab=inp,inn,inn,inp}
C {lab_pin.sym} 1120 -440 0 0 {name=l98 lab=st2,st2,cr2,cr2}
C {lab_pin.sym} 1160 -410 0 1 {name=l99 lab=gp2,gn2,gp2,gn2}
C {lab_pin.sym} 1160 -440 0 1 {name=l100 lab=vdd}
T {one fin each, as bit 0} 1440 -475 0 0 0.2 0.2 {}
C {nfet.sym} 1460 -440 0 0 {name=Ndp2,Ndn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 -470 0 1 {name=l101 lab=gp2,gn2}
C {lab_pin.sym} 1440 -440 0 0 {name=l102 lab=off2}
C {lab_pin.sym} 1480 -410 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1480 -440 0 1 {name=l104 lab=vss}
C {pfet.sym} 1140 -300 0 0 {name=Nstp2,Nstq2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1160 -330 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1120 -300 0 0 {name=l106 lab=b2,signb}
C {lab_pin.sym} 1160 -270 0 1 {name=l107 lab=st2}
C {lab_pin.sym} 1160 -300 0 1 {name=l108 lab=vdd}
C {nfet.sym} 1460 -300 0 0 {name=Nstn2,Nsto2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 -330 0 1 {name=l109 lab=st2,stm2}
C {lab_pin.sym} 1440 -300 0 0 {name=l110 lab=b2,signb}
C {lab_pin.sym} 1480 -270 0 1 {name=l111 lab=stm2,vss}
C {lab_pin.sym} 1480 -300 0 1 {name=l112 lab=vss}
C {pfet.sym} 1140 -160 0 0 {name=Ncrp2,Ncrq2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1160 -190 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 1120 -160 0 0 {name=l114 lab=b2,sign}
C {lab_pin.sym} 1160 -130 0 1 {name=l115 lab=cr2}
C {lab_pin.sym} 1160 -160 0 1 {name=l116 lab=vdd}
C {nfet.sym} 1460 -160 0 0 {name=Ncrn2,Ncro2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 -190 0 1 {name=l117 lab=cr2,crm2}
C {lab_pin.sym} 1440 -160 0 0 {name=l118 lab=b2,sign}
C {lab_pin.sym} 1480 -130 0 1 {name=l119 lab=crm2,vss}
C {lab_pin.sym} 1480 -160 0 1 {name=l120 lab=vss}
C {pfet.sym} 1140 -20 0 0 {name=Nofp2 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1160 -50 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 1120 -20 0 0 {name=l122 lab=b2}
C {lab_pin.sym} 1160 10 0 1 {name=l123 lab=off2}
C {lab_pin.sym} 1160 -20 0 1 {name=l124 lab=vdd}
C {nfet.sym} 1460 -20 0 0 {name=Nofn2 model=nmos_lvt nfin=1}
C {lab_pin.sym} 1480 -50 0 1 {name=l125 lab=off2}
C {lab_pin.sym} 1440 -20 0 0 {name=l126 lab=b2}
C {lab_pin.sym} 1480 10 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1480 -20 0 1 {name=l128 lab=vss}
T {bit 3, eight units} 1760 -700 0 0 0.25 0.25 {}
T {96 fins, bit 0 per unit} 1760 -535 0 0 0.2 0.2 {}
C {nfet.sym} 1780 -580 0 0 {name=Nap3,Nan3 model=nmos_lvt nfin=96}
C {lab_pin.sym} 1800 -610 0 1 {name=l129 lab=outn,outp}
C {lab_pin.sym} 1760 -580 0 0 {name=l130 lab=gp3,gn3}
C {lab_pin.sym} 1800 -550 0 1 {name=l131 lab=s3}
C {lab_pin.sym} 1800 -580 0 1 {name=l132 lab=vss}
T {128 fins, bit 0 per unit} 2080 -615 0 0 0.2 0.2 {}
C {nfet.sym} 2100 -580 0 0 {name=Ntail3 model=nmos_lvt nfin=128}
C {lab_pin.sym} 2120 -610 0 1 {name=l133 lab=s3}
C {lab_pin.sym} 2080 -580 0 0 {name=l134 lab=vbc}
C {lab_pin.sym} 2120 -550 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2120 -580 0 1 {name=l136 lab=vss}
T {48 fins, bit 0 per unit} 1760 -395 0 0 0.2 0.2 {}
C {pfet.sym} 1780 -440 0 0 {name=Nsp3,Nsn3,Nxp3,Nxn3 model=pmos_slvt nfin=48}
C {lab_pin.sym} 1800 -470 0 1 {name=l137 lab=inp,inn,inn,inp}
C {lab_pin.sym} 1760 -440 0 0 {name=l138 lab=st3,st3,cr3,cr3}
C {lab_pin.sym} 1800 -410 0 1 {name=l139 lab=gp3,gn3,gp3,gn3}
C {lab_pin.sym} 1800 -440 0 1 {name=l140 lab=vdd}
T {one fin each, as bit 0} 2080 -475 0 0 0.2 0.2 {}
C {nfet.sym} 2100 -440 0 0 {name=Ndp3,Ndn3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 -470 0 1 {name=l141 lab=gp3,gn3}
C {lab_pin.sym} 2080 -440 0 0 {name=l142 lab=off3}
C {lab_pin.sym} 2120 -410 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 2120 -440 0 1 {name=l144 lab=vss}
C {pfet.sym} 1780 -300 0 0 {name=Nstp3,Nstq3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1800 -330 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 1760 -300 0 0 {name=l146 lab=b3,signb}
C {lab_pin.sym} 1800 -270 0 1 {name=l147 lab=st3}
C {lab_pin.sym} 1800 -300 0 1 {name=l148 lab=vdd}
C {nfet.sym} 2100 -300 0 0 {name=Nstn3,Nsto3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 -330 0 1 {name=l149 lab=st3,stm3}
C {lab_pin.sym} 2080 -300 0 0 {name=l150 lab=b3,signb}
C {lab_pin.sym} 2120 -270 0 1 {name=l151 lab=stm3,vss}
C {lab_pin.sym} 2120 -300 0 1 {name=l152 lab=vss}
C {pfet.sym} 1780 -160 0 0 {name=Ncrp3,Ncrq3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1800 -190 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 1760 -160 0 0 {name=l154 lab=b3,sign}
C {lab_pin.sym} 1800 -130 0 1 {name=l155 lab=cr3}
C {lab_pin.sym} 1800 -160 0 1 {name=l156 lab=vdd}
C {nfet.sym} 2100 -160 0 0 {name=Ncrn3,Ncro3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 -190 0 1 {name=l157 lab=cr3,crm3}
C {lab_pin.sym} 2080 -160 0 0 {name=l158 lab=b3,sign}
C {lab_pin.sym} 2120 -130 0 1 {name=l159 lab=crm3,vss}
C {lab_pin.sym} 2120 -160 0 1 {name=l160 lab=vss}
C {pfet.sym} 1780 -20 0 0 {name=Nofp3 model=pmos_lvt nfin=1}
C {lab_pin.sym} 1800 -50 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 1760 -20 0 0 {name=l162 lab=b3}
C {lab_pin.sym} 1800 10 0 1 {name=l163 lab=off3}
C {lab_pin.sym} 1800 -20 0 1 {name=l164 lab=vdd}
C {nfet.sym} 2100 -20 0 0 {name=Nofn3 model=nmos_lvt nfin=1}
C {lab_pin.sym} 2120 -50 0 1 {name=l165 lab=off3}
C {lab_pin.sym} 2080 -20 0 0 {name=l166 lab=b3}
C {lab_pin.sym} 2120 10 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 2120 -20 0 1 {name=l168 lab=vss}
T {select stack bleed} -160 80 0 0 0.25 0.25 {}
T {1 G to vss holds stm and crm when both devices of their stack are off. on leakage alone the cold ss operating point failed for some mismatch draws. 1 G bleeds under 1 nA, and 1 T is too weak} -160 110 0 0 0.2 0.2 {}
C {res.sym} -140 200 0 0 {name=Rstm0,Rstm1,Rstm2,Rstm3,Rcrm0,Rcrm1,Rcrm2,Rcrm3 m=1 value="\{1g*rfac\}"}
C {lab_pin.sym} -140 170 0 0 {name=l169 lab=stm0,stm1,stm2,stm3,crm0,crm1,crm2,crm3}
C {lab_pin.sym} -140 230 0 0 {name=l170 lab=vss}
T {tail reference} 480 80 0 0 0.25 0.25 {}
T {the tails take vbc from this cell's own reference, a resistor from vdd into one unit tail, and vbn stays a pin only for the lane's wiring. the load is a pmos in triode whose conductance rises faster with current than the pairs' gm, so the tail current must fall where the devices are slow, the supply low and the resistors high} 480 110 0 0 0.2 0.2 {}
C {res.sym} 500 250 0 0 {name=Rref m=1 value="\{1.9k*rfac\}"}
C {lab_pin.sym} 500 220 0 0 {name=l171 lab=vdd}
C {lab_pin.sym} 500 280 0 0 {name=l172 lab=vbd}
T {one unit tail, 10 uA a fin at tt} 660 205 0 0 0.2 0.2 {}
C {nfet.sym} 700 250 0 0 {name=Nref model=nmos_lvt nfin=16}
C {lab_pin.sym} 720 220 0 1 {name=l173 lab=vbd}
C {lab_pin.sym} 680 250 0 0 {name=l174 lab=vbd}
C {lab_pin.sym} 720 280 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=l176 lab=vss}
T {40 MHz filter against tail kickback} 880 205 0 0 0.2 0.2 {}
C {res.sym} 900 250 0 0 {name=Rfilter m=1 value="\{2k*rfac\}"}
C {lab_pin.sym} 900 220 0 0 {name=l177 lab=vbd}
C {lab_pin.sym} 900 280 0 0 {name=l178 lab=vbc}
C {capa.sym} 1040 250 0 0 {name=Cfilter m=1 value="\{2p*cfac\}"}
C {lab_pin.sym} 1040 220 0 0 {name=l179 lab=vbc}
C {lab_pin.sym} 1040 280 0 0 {name=l180 lab=vss}
