v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {50 uA in 5 fins sets the lane's standard density of 10 uA a fin; every tail is this device at vbn} -180 -260 0 0 0.25 0.25 {}
T {2 kohm and 2 pF filter vbn at 40 MHz against tail kickback} -20 -110 0 0 0.25 0.25 {}
T {ratio 180k/200k of vdd puts vcm_in at 0.63 V, which leaves the inbuf tails enough drain voltage on long runs and is free of the resistor spread} 140 -260 0 0 0.25 0.25 {}
T {2 pF filters supply noise off vcm_in, far above the coupling corner} 300 -110 0 0 0.25 0.25 {}
C {ipin.sym} -400 -200 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -160 0 0 {name=p2 lab=vbn}
C {opin.sym} -400 -120 0 0 {name=p3 lab=vcm_in}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -40 0 0 {name=p5 lab=vss}
C {nfet.sym} -160 -150 0 0 {name=Nref model=nmos_lvt nfin=5}
C {lab_pin.sym} -140 -180 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -180 -150 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} -140 -120 0 1 {name=l3 lab=vss}
C {lab_pin.sym} -140 -150 0 1 {name=l4 lab=vss}
C {res.sym} -60 -190 0 0 {name=Rvbn m=1 value="\{2k*rfac\}"}
C {lab_pin.sym} -60 -220 0 0 {name=l5 lab=ibias}
C {lab_pin.sym} -60 -160 0 0 {name=l6 lab=vbn}
C {capa.sym} -20 -140 0 0 {name=Cvbn m=1 value="\{2p*cfac\}"}
C {lab_pin.sym} -20 -170 0 0 {name=l7 lab=vbn}
C {lab_pin.sym} -20 -110 0 0 {name=l8 lab=vss}
C {res.sym} 160 -190 0 0 {name=Rtop m=1 value="\{20k*rfac\}"}
C {lab_pin.sym} 160 -220 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 160 -160 0 0 {name=l10 lab=vcm_in}
C {res.sym} 160 -100 0 0 {name=Rbot m=1 value="\{180k*rfac\}"}
C {lab_pin.sym} 160 -130 0 0 {name=l11 lab=vcm_in}
C {lab_pin.sym} 160 -70 0 0 {name=l12 lab=vss}
C {capa.sym} 300 -140 0 0 {name=Cvcm m=1 value="\{2p*cfac\}"}
C {lab_pin.sym} 300 -170 0 0 {name=l13 lab=vcm_in}
C {lab_pin.sym} 300 -110 0 0 {name=l14 lab=vss}
