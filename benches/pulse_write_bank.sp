pulse write of CSP3L_B4_X1 at the bench's clock slew and load
.param clk_slew=375p cload=50f
.param ramp={clk_slew/0.6}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} 4n 10n)
* edge 1 at 2n sets every Q low from the power-up state, edge 2 at 12n writes 1 into all four bits at once
* and edge 6 at 52n writes 0 into all four, so that P and then PN carry the input of every latch
* edges 3 and 4 give each bit its own data, so a bit wired to another bit's D or Q fails
vd0 d0 0 pwl(0 0 9n 0 9.05n {vdd} 49n {vdd} 49.05n 0)
vd1 d1 0 pwl(0 0 9n 0 9.05n {vdd} 29n {vdd} 29.05n 0 39n 0 39.05n {vdd} 49n {vdd} 49.05n 0)
vd2 d2 0 pwl(0 0 9n 0 9.05n {vdd} 19n {vdd} 19.05n 0 29n 0 29.05n {vdd} 49n {vdd} 49.05n 0)
vd3 d3 0 pwl(0 0 9n 0 9.05n {vdd} 19n {vdd} 19.05n 0 39n 0 39.05n {vdd} 49n {vdd} 49.05n 0)
xdut q0 q1 q2 q3 clk d0 d1 d2 d3 vdd 0 CSP3L_B4_X1
cload0 q0 0 {cload}
cload1 q1 0 {cload}
cload2 q2 0 {cload}
cload3 q3 0 {cload}

* a 10p step gave the q_error of a 1p run to three digits (schematic, ss, 90f on every Q, just under the 100f
* that it fails to write), in 21 s instead of 143 s
.tran 10p 62n
* distance of each Q from its intended rail just before the next edge
.meas tran q0_edge2 find par('abs(vdd-v(q0))') at=21n
.meas tran q0_edge3 find par('abs(vdd-v(q0))') at=31n
.meas tran q0_edge4 find par('abs(vdd-v(q0))') at=41n
.meas tran q0_edge5 find par('abs(vdd-v(q0))') at=51n
.meas tran q0_edge6 find par('abs(v(q0))') at=61n
.meas tran q1_edge2 find par('abs(vdd-v(q1))') at=21n
.meas tran q1_edge3 find par('abs(vdd-v(q1))') at=31n
.meas tran q1_edge4 find par('abs(v(q1))') at=41n
.meas tran q1_edge5 find par('abs(vdd-v(q1))') at=51n
.meas tran q1_edge6 find par('abs(v(q1))') at=61n
.meas tran q2_edge2 find par('abs(vdd-v(q2))') at=21n
.meas tran q2_edge3 find par('abs(v(q2))') at=31n
.meas tran q2_edge4 find par('abs(vdd-v(q2))') at=41n
.meas tran q2_edge5 find par('abs(vdd-v(q2))') at=51n
.meas tran q2_edge6 find par('abs(v(q2))') at=61n
.meas tran q3_edge2 find par('abs(vdd-v(q3))') at=21n
.meas tran q3_edge3 find par('abs(v(q3))') at=31n
.meas tran q3_edge4 find par('abs(v(q3))') at=41n
.meas tran q3_edge5 find par('abs(vdd-v(q3))') at=51n
.meas tran q3_edge6 find par('abs(v(q3))') at=61n
.meas tran q0_error param='max(max(max(q0_edge2, q0_edge3), max(q0_edge4, q0_edge5)), q0_edge6)/vdd'
.meas tran q1_error param='max(max(max(q1_edge2, q1_edge3), max(q1_edge4, q1_edge5)), q1_edge6)/vdd'
.meas tran q2_error param='max(max(max(q2_edge2, q2_edge3), max(q2_edge4, q2_edge5)), q2_edge6)/vdd'
.meas tran q3_error param='max(max(max(q3_edge2, q3_edge3), max(q3_edge4, q3_edge5)), q3_edge6)/vdd'
.meas tran q_error param='max(max(q0_error, q1_error), max(q2_error, q3_error))'
.end
