* adaptation comparators
.subckt comparators sp sn x0p x0n x1p x1n x2p x2n x3p x3n mod0 mod1 mod2 mod3 mod4
+ strobe ab c cb d0 enable cma_hi cma_lo cma_sx0 cma_sx1 cma_sx2 cma_sx3 cma_chop cma_d cma_valid
+ vbn vdd vss

* modulus level
xdac mod0 mod1 mod2 mod3 mod4 refp refn vbn vdd vss mod_dac

* modulus comparators, s above +R and s below -R
xhi sp sn refp refn strobe hi hib vdd vss cmp_mod
xlo sn sp refp refn strobe lo lob vdd vss cmp_mod

* A copy of the data slicer on the modulus level, strobed with the comparators. The data slicer on
* dck_p kicks s down by about 20 mV while the comparators integrate, and the copy kicks the level
* the same way, so the comparators still trip at R.
xkick refp refn strobe kickp kickn vdd vss slicer

* tap signs behind chopped isolation stages
* The swap sits ahead of the isolation stages, so their offsets alternate in sign with the sign
* comparators'. Each tap net carries 16 more slvt fins of switch diffusion.
xchop0 x0p x0n chop c0p c0n vbn vdd vss cmp_chop
xchop1 x1p x1n chop c1p c1n vbn vdd vss cmp_chop
xchop2 x2p x2n chop c2p c2n vbn vdd vss cmp_chop
xchop3 x3p x3n chop c3p c3n vbn vdd vss cmp_chop
xiso0 c0p c0n i0p i0n vbn vdd vss cmp_iso
xiso1 c1p c1n i1p i1n vbn vdd vss cmp_iso
xiso2 c2p c2n i2p i2n vbn vdd vss cmp_iso
xiso3 c3p c3n i3p i3n vbn vdd vss cmp_iso
xsx0 i0p i0n strobe sx0 sx0b vdd vss cmp_sign
xsx1 i1p i1n strobe sx1 sx1b vdd vss cmp_sign
xsx2 i2p i2n strobe sx2 sx2b vdd vss cmp_sign
xsx3 i3p i3n strobe sx3 sx3b vdd vss cmp_sign

* strobe enable
* h and k divide c by two, a quarter of their period apart. Together with ab they are all high
* for the one dck_p period that ends at the edge where h falls, which is an edge that samples d0,
* so the comparators take UI 0 of every other byte.
xdivw c cb h hb k kb vdd vss div2
xgw h k hk vdd vss ckgate
xge ab hk enable vdd vss ckgate

* chop state
* A divider on h toggles chop as h rises, about 600 ps after a strobe and 400 ps before the next,
* and the swap settles within 300 ps. Its second output takes chop as h falls at the strobe, so it
* holds that strobe's state while the retiming latch is open.
xdivc h hb chop chopb chopheld chopheldb vdd vss div2

* retiming to clk2g
* A sample taken at the dck_p edge T settles by T + 100 ps and its byte leaves on the clk2g edge
* at T + 625 ps. The latches are open while kb is high, from T + 250 to T + 750 ps, and cma_valid
* is high from T + 500 to T + 1000 ps, so the logic takes the sample with the byte it belongs to.
xrhi hi kb k cma_hi vdd vss dlatch
xrlo lo kb k cma_lo vdd vss dlatch
xrsx0 sx0 kb k cma_sx0 vdd vss dlatch
xrsx1 sx1 kb k cma_sx1 vdd vss dlatch
xrsx2 sx2 kb k cma_sx2 vdd vss dlatch
xrsx3 sx3 kb k cma_sx3 vdd vss dlatch
xrchop chopheld kb k cma_chop vdd vss dlatch
xrd d0 kb k cma_d vdd vss dlatch
xrvalid kb c cb cma_valid vdd vss dlatch
.ends comparators
