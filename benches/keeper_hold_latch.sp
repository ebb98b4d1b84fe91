keeper hold of CSP3L_X1, 1 uA pulled against Q for 10 ns after each write with its generator idle
* the lightest load, on which a Q that nothing holds moves fastest
.param slew=96.6p cload=1f ihold=1u
.param ramp={slew/0.6}

vdd vdd 0 {vdd}
* edge 1 at 2n brings Q low whatever its power-up state, edge 2 at 6n writes 1 and edge 3 at 20n writes 0
* CLK stays low, with no edge, through each pull, so P stays low and PN high
vclk clk 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 3.5n {vdd} {3.5n+ramp} 0
+ 6n 0 {6n+ramp} {vdd} 7.5n {vdd} {7.5n+ramp} 0
+ 20n 0 {20n+ramp} {vdd} 21.5n {vdd} {21.5n+ramp} 0)
vd d 0 pwl(0 0 4.5n 0 4.52n {vdd} 18.5n {vdd} 18.52n 0)
xpulse p pn clk vdd 0 CSP3L_PG_X1
xdut q d p pn vdd 0 CSP3L_X1
cload q 0 {cload}

* after Q = 1: 1 uA out of Q to ground from 8n to 18n
ipull q 0 pwl(0 0 8n 0 8.02n {ihold} 18n {ihold} 18.02n 0)
* after Q = 0: 1 uA from VDD into Q from 22n to 32n
ipush vdd q pwl(0 0 22n 0 22.02n {ihold} 32n {ihold} 32.02n 0)

* a 10p step gave the q_error of a 1p run to six digits (extracted, ss), in 4 s instead of 32 s
.tran 10p 32.1n
.meas tran q_high_start find v(q) at=8n
.meas tran q_high_low min v(q) from=8n to=18.02n
.meas tran q_high_top max v(q) from=8n to=18.02n
.meas tran q_high_end find v(q) at=18n
.meas tran q_low_start find v(q) at=22n
.meas tran q_low_low min v(q) from=22n to=32.02n
.meas tran q_low_top max v(q) from=22n to=32.02n
.meas tran q_low_end find v(q) at=32n
.meas tran q_error_high param='max(vdd-q_high_low, q_high_top-vdd)/vdd'
.meas tran q_error_low param='max(q_low_top, -q_low_low)/vdd'
.meas tran q_error param='max(q_error_high, q_error_low)'
.end
