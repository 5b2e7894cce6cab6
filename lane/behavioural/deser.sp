* behavioural stand-in for lane/deser.sp: XSPICE decisions, dividers and shift registers, with the
* four transistor slicers on s and on the clocks as their load
.subckt deser sp sn dck_p dck_n eck_p eck_n
+ d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk2g vdd vss
ibudget vdd vss 2.0m
xload_dp sp sn dck_p load_dp_p load_dp_n vdd vss slicer
xload_dn sp sn dck_n load_dn_p load_dn_n vdd vss slicer
xload_ep sp sn eck_p load_ep_p load_ep_n vdd vss slicer
xload_en sp sn eck_n load_en_p load_en_n vdd vss slicer
ediff sd vss sp sn 1
asense [sd] [s] sense
aclocks [dck_p dck_n eck_p eck_n] [cdp cdn cep cen] clock

* slicers and four-deep shift registers, one per half-rate stream
ade0 s cdp null null de0 null flop
ade1 de0 cdp null null de1 null flop
ade2 de1 cdp null null de2 null flop
ade3 de2 cdp null null de3 null flop
ado0 s cdn null null do0 null flop
ado1 do0 cdn null null do1 null flop
ado2 do1 cdn null null do2 null flop
ado3 do2 cdn null null do3 null flop
aee0 s cep null null ee0 null flop
aee1 ee0 cep null null ee1 null flop
aee2 ee1 cep null null ee2 null flop
aee3 ee2 cep null null ee3 null flop
aeo0 s cen null null eo0 null flop
aeo1 eo0 cen null null eo1 null flop
aeo2 eo1 cen null null eo2 null flop
aeo3 eo2 cen null null eo3 null flop

* dividers from the rising data clock
adiv4 q4b cdp null null q4 q4b flop
adiv2 q2b q4 null null q2 q2b flop
aload q2 load settle

* word loaded after the last edge sample of the period, held for the next rising clk2g
awd0 de3 load null null wd0 null flop
awd1 do3 load null null wd1 null flop
awd2 de2 load null null wd2 null flop
awd3 do2 load null null wd3 null flop
awd4 de1 load null null wd4 null flop
awd5 do1 load null null wd5 null flop
awd6 de0 load null null wd6 null flop
awd7 do0 load null null wd7 null flop
awe0 ee3 load null null we0 null flop
awe1 eo3 load null null we1 null flop
awe2 ee2 load null null we2 null flop
awe3 eo2 load null null we3 null flop
awe4 ee1 load null null we4 null flop
awe5 eo1 load null null we5 null flop
awe6 ee0 load null null we6 null flop
awe7 eo0 load null null we7 null flop
aout [wd0 wd1 wd2 wd3 wd4 wd5 wd6 wd7 we0 we1 we2 we3 we4 we5 we6 we7 q2b] [d0 d1 d2 d3 d4 d5 d6 d7 e0 e1 e2 e3 e4 e5 e6 e7 clk2g] level

.model sense adc_bridge(in_low=-0.5m in_high=0.5m rise_delay=1p fall_delay=1p)
.model clock adc_bridge(in_low={vdd/2 - 1m} in_high={vdd/2 + 1m} rise_delay=1p fall_delay=1p)
.model flop d_dff(clk_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model settle d_buffer(rise_delay=105p fall_delay=105p)
.model level dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends
