* clocking
.subckt clocking cki_p cki_n ckq_p ckq_n pid_therm0 pid_therm1 pid_therm2 pid_therm3 pid_therm4
+ pid_therm5 pid_therm6 pid_therm7 pid_therm8 pid_therm9 pid_therm10 pid_therm11 pid_therm12
+ pid_therm13 pid_therm14 pid_therm15 pid_quad0 pid_quad1 pid_quad2 pid_quad3 pie_therm0 pie_therm1
+ pie_therm2 pie_therm3 pie_therm4 pie_therm5 pie_therm6 pie_therm7 pie_therm8 pie_therm9
+ pie_therm10 pie_therm11 pie_therm12 pie_therm13 pie_therm14 pie_therm15 pie_quad0 pie_quad1
+ pie_quad2 pie_quad3 dck_p dck_n eck_p eck_n vbn vdd vss

* strobe held off
* Benches that measure the clocks without the comparators keep the strobe gate, its dummies and
* its retiming latch, so the slicer clocks carry the same load as in the lane. pid_p and pid_n
* stay nets of this level, where the interpolator bench probes them.
xstrobed cki_p cki_n ckq_p ckq_n pid_therm0 pid_therm1 pid_therm2 pid_therm3 pid_therm4
+ pid_therm5 pid_therm6 pid_therm7 pid_therm8 pid_therm9 pid_therm10 pid_therm11 pid_therm12
+ pid_therm13 pid_therm14 pid_therm15 pid_quad0 pid_quad1 pid_quad2 pid_quad3 pie_therm0 pie_therm1
+ pie_therm2 pie_therm3 pie_therm4 pie_therm5 pie_therm6 pie_therm7 pie_therm8 pie_therm9
+ pie_therm10 pie_therm11 pie_therm12 pie_therm13 pie_therm14 pie_therm15 pie_quad0 pie_quad1
+ pie_quad2 pie_quad3 dck_p dck_n eck_p eck_n vss strobe pid_p pid_n vbn vdd vss clocking_strobed
.ends clocking

* clocking with the comparator strobe
.subckt clocking_strobed cki_p cki_n ckq_p ckq_n pid_therm0 pid_therm1 pid_therm2 pid_therm3 pid_therm4
+ pid_therm5 pid_therm6 pid_therm7 pid_therm8 pid_therm9 pid_therm10 pid_therm11 pid_therm12
+ pid_therm13 pid_therm14 pid_therm15 pid_quad0 pid_quad1 pid_quad2 pid_quad3 pie_therm0 pie_therm1
+ pie_therm2 pie_therm3 pie_therm4 pie_therm5 pie_therm6 pie_therm7 pie_therm8 pie_therm9
+ pie_therm10 pie_therm11 pie_therm12 pie_therm13 pie_therm14 pie_therm15 pie_quad0 pie_quad1
+ pie_quad2 pie_quad3 dck_p dck_n eck_p eck_n enable strobe pid_p pid_n vbn vdd vss

* clock receivers, shared by both interpolators
xrxi cki_p cki_n ip in vbn vdd vss ckbuf
xrxq ckq_p ckq_n qp qn vbn vdd vss ckbuf

* data interpolator
xpid ip in qp qn pid_therm0 pid_therm1 pid_therm2 pid_therm3 pid_therm4 pid_therm5 pid_therm6
+ pid_therm7 pid_therm8 pid_therm9 pid_therm10 pid_therm11 pid_therm12 pid_therm13 pid_therm14
+ pid_therm15 pid_quad0 pid_quad1 pid_quad2 pid_quad3 pid_p pid_n vbn vdd vss pi
xcmd pid_p pid_n dclk_p dclk_n vdd vss cml2cmos

* edge interpolator, driven by its own code lines
xpie ip in qp qn pie_therm0 pie_therm1 pie_therm2 pie_therm3 pie_therm4 pie_therm5 pie_therm6
+ pie_therm7 pie_therm8 pie_therm9 pie_therm10 pie_therm11 pie_therm12 pie_therm13 pie_therm14
+ pie_therm15 pie_quad0 pie_quad1 pie_quad2 pie_quad3 pie_p pie_n vbn vdd vss pi
xcme pie_p pie_n eclk_p eclk_n vdd vss cml2cmos

* matched gates
* every output passes a ckgate with its enable tied high, so a comparator strobe gated from dclk_p
* and the edge clocks keep the delay of the data slicer clocks
xgdp dclk_p vdd dck_p vdd vss ckgate
xgdn dclk_n vdd dck_n vdd vss ckgate
xgep eclk_p vdd eck_p vdd vss ckgate
xgen eclk_n vdd eck_n vdd vss ckgate

* comparator strobe
* The enable passes a latch that is open while dck_p is low, so the gate only ever sees it change
* between strobe pulses and the strobe is a whole dclk_p pulse or none.
xstrobe_latch enable dck_n dck_p strobe_enable vdd vss dlatch
xgsp dclk_p strobe_enable strobe vdd vss ckgate

* strobe gate dummies
* the other three clocks carry an idle gate each, so all four see the strobe gate's input load
xgsn dclk_n vss idle_dn vdd vss ckgate
xgsep eclk_p vss idle_ep vdd vss ckgate
xgsen eclk_n vss idle_en vdd vss ckgate
.ends clocking_strobed
