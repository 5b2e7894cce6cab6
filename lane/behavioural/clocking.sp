* behavioural stand-in for lane/clocking.sp
* slot a carries +i or -i, slot b +q or -q, and the thermometer moves n of 16 units to slot b
.subckt clocking_mix cip cin cqp cqn th0 th1 th2 th3 th4 th5 th6 th7 th8 th9 th10 th11 th12 th13 th14 th15 q0 q1 q2 q3 ckp ckn vdd vss
.param half = {vdd/2}
bslot_a sa vss v = u(v(q0, vss) - half) + u(v(q3, vss) - half) - u(v(q1, vss) - half) - u(v(q2, vss) - half)
bslot_b sb vss v = u(v(q0, vss) - half) + u(v(q1, vss) - half) - u(v(q2, vss) - half) - u(v(q3, vss) - half)
bunits n vss v = u(v(th0, vss) - half) + u(v(th1, vss) - half) + u(v(th2, vss) - half) + u(v(th3, vss) - half) + u(v(th4, vss) - half) + u(v(th5, vss) - half) + u(v(th6, vss) - half) + u(v(th7, vss) - half) + u(v(th8, vss) - half) + u(v(th9, vss) - half) + u(v(th10, vss) - half) + u(v(th11, vss) - half) + u(v(th12, vss) - half) + u(v(th13, vss) - half) + u(v(th14, vss) - half) + u(v(th15, vss) - half)
rsa sa vss 1meg
rsb sb vss 1meg
rn n vss 1meg
bmix mix vss v = (1 - v(n, vss)/16)*v(sa, vss)*v(cip, cin) + v(n, vss)/16*v(sb, vss)*v(cqp, cqn)

* rail-to-rail drivers with 5 ps edges
bdp dp vss v = {vdd}*(0.5 + 0.5*tanh(v(mix, vss)/0.01))
bdn dn vss v = {vdd}*(0.5 - 0.5*tanh(v(mix, vss)/0.01))
rdp dp ckp 100
rdn dn ckn 100
cdp ckp vss 50f
cdn ckn vss 50f
.ends

.subckt clocking cki_p cki_n ckq_p ckq_n
+ pid_therm0 pid_therm1 pid_therm2 pid_therm3 pid_therm4 pid_therm5 pid_therm6 pid_therm7 pid_therm8 pid_therm9 pid_therm10 pid_therm11 pid_therm12 pid_therm13 pid_therm14 pid_therm15
+ pid_quad0 pid_quad1 pid_quad2 pid_quad3
+ pie_therm0 pie_therm1 pie_therm2 pie_therm3 pie_therm4 pie_therm5 pie_therm6 pie_therm7 pie_therm8 pie_therm9 pie_therm10 pie_therm11 pie_therm12 pie_therm13 pie_therm14 pie_therm15
+ pie_quad0 pie_quad1 pie_quad2 pie_quad3
+ dck_p dck_n eck_p eck_n vbn vdd vss
ibudget vdd vss 7.6m
xdata cki_p cki_n ckq_p ckq_n pid_therm0 pid_therm1 pid_therm2 pid_therm3 pid_therm4 pid_therm5 pid_therm6 pid_therm7 pid_therm8 pid_therm9 pid_therm10 pid_therm11 pid_therm12 pid_therm13 pid_therm14 pid_therm15
+ pid_quad0 pid_quad1 pid_quad2 pid_quad3 dck_p dck_n vdd vss clocking_mix
xedge cki_p cki_n ckq_p ckq_n pie_therm0 pie_therm1 pie_therm2 pie_therm3 pie_therm4 pie_therm5 pie_therm6 pie_therm7 pie_therm8 pie_therm9 pie_therm10 pie_therm11 pie_therm12 pie_therm13 pie_therm14 pie_therm15
+ pie_quad0 pie_quad1 pie_quad2 pie_quad3 eck_p eck_n vdd vss clocking_mix
.ends
