* behavioural stand-in for the generated channel netlist
.subckt channel inp inn outp outn
rtermp inp 0 50
rtermn inn 0 50
ein a0 0 inp inn 1

* flight time
rsrc a0 a1 50
tline a1 0 a2 0 z0=50 td=500p
rload a2 0 50
eflight b0 0 a2 0 2

* loss shelves, 14.4 dB at 8 GHz
r1a b0 b1 200
r1b b1 c1 800
c1 c1 0 530.5f
e1 b2 0 b1 0 1
r2a b2 b3 350
r2b b3 c2 650
c2 c2 0 132.6f
e2 b4 0 b3 0 1
r3a b4 b5 500
r3b b5 c3 500
c3 c3 0 39.79f
e3 b6 0 b5 0 1
r4a b6 b7 300
r4b b7 c4 700
c4 c4 0 13.26f
e4 b8 0 b7 0 1
r5 b8 b9 1k
c5 b9 0 3.979f

* matched output, open-circuit swing twice the delivered one
eoutp sp 0 b9 0 1
eoutn sn 0 b9 0 -1
routp sp outp 50
routn sn outn 50
.ends
