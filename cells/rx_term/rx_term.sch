v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad and ESD, 150 fF a side} -200 -230 0 0 0.25 0.25 {}
T {matched 50 ohm a side to a quiet VTT} -20 -230 0 0 0.25 0.25 {}
T {2 pF keeps VTT flat at the 8 GHz common mode} 150 -110 0 0 0.25 0.25 {}
T {1 pF with 500 kohm puts the coupling corner at 0.32 MHz, so PRBS31 wander stays small} 300 -230 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=padp}
C {ipin.sym} -400 -160 0 0 {name=p2 lab=padn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=inp}
C {opin.sym} -400 -80 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 -40 0 0 {name=p5 lab=vcm_in}
C {iopin.sym} -400 0 0 0 {name=p6 lab=vss}
C {capa.sym} -200 -150 0 0 {name=Cpadp m=1 value="\{150f*cfac\}"}
C {lab_pin.sym} -200 -180 0 0 {name=l1 lab=padp}
C {lab_pin.sym} -200 -120 0 0 {name=l2 lab=vss}
C {capa.sym} -120 -150 0 0 {name=Cpadn m=1 value="\{150f*cfac\}"}
C {lab_pin.sym} -120 -180 0 0 {name=l3 lab=padn}
C {lab_pin.sym} -120 -120 0 0 {name=l4 lab=vss}
C {res.sym} 0 -150 0 0 {name=Rtermp m=1 value="\{50*rfac\}"}
C {lab_pin.sym} 0 -180 0 0 {name=l5 lab=padp}
C {lab_pin.sym} 0 -120 0 0 {name=l6 lab=vtt}
C {res.sym} 80 -150 0 0 {name=Rtermn m=1 value="\{50*rfac\}"}
C {lab_pin.sym} 80 -180 0 0 {name=l7 lab=padn}
C {lab_pin.sym} 80 -120 0 0 {name=l8 lab=vtt}
C {capa.sym} 160 -40 0 0 {name=Cvtt m=1 value="\{2p*cfac\}"}
C {lab_pin.sym} 160 -70 0 0 {name=l9 lab=vtt}
C {lab_pin.sym} 160 -10 0 0 {name=l10 lab=vss}
C {capa.sym} 320 -150 0 0 {name=Ccoupp m=1 value="\{1p*cfac\}"}
C {lab_pin.sym} 320 -180 0 0 {name=l11 lab=padp}
C {lab_pin.sym} 320 -120 0 0 {name=l12 lab=inp}
C {capa.sym} 400 -150 0 0 {name=Ccoupn m=1 value="\{1p*cfac\}"}
C {lab_pin.sym} 400 -180 0 0 {name=l13 lab=padn}
C {lab_pin.sym} 400 -120 0 0 {name=l14 lab=inn}
C {res.sym} 320 -40 0 0 {name=Rbiasp m=1 value="\{500k*rfac\}"}
C {lab_pin.sym} 320 -70 0 0 {name=l15 lab=inp}
C {lab_pin.sym} 320 -10 0 0 {name=l16 lab=vcm_in}
C {res.sym} 400 -40 0 0 {name=Rbiasn m=1 value="\{500k*rfac\}"}
C {lab_pin.sym} 400 -70 0 0 {name=l17 lab=inn}
C {lab_pin.sym} 400 -10 0 0 {name=l18 lab=vcm_in}
