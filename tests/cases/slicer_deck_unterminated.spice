slicer bench, two seeds with offsets of one-fin size 20 mV
.subckt slicer_m01 inp inn clk outp outn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand=1.000000e-02
Ninp dp inp tail vss nmos_lvt l=20n nfin=16 delvtrand=-5.000000e-03
Cwire_tail tail 0 {wire_c}
.ends
.subckt slicer_m02 inp inn clk outp outn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand=-1.000000e-02
Ninp dp inp tail vss nmos_lvt l=20n
+ nfin=16 delvtrand=5.000000e-03
Cwire_tail tail 0 {wire_c}
.subckt slicer_control inp inn clk outp outn vdd vss
Ntail tail clk vss vss nmos_lvt l=20n nfin=4 delvtrand=0.000000e+00
Ninp dp inp tail vss nmos_lvt l=20n nfin=16 delvtrand=4.000000e-02
.ends
x_s01c0 inp_s01c0 inn_s01c0 clk_s01c0 outp_s01c0 outn_s01c0 vdds 0 slicer_m01
Nlp0_s01c0 ld_s01c0 outp_s01c0 vddl vddl pmos_lvt l=20n nfin=2
.end
