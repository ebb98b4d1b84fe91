shared fanout of CSP3L_PG_X1, four CSP3L_X1 on its P and PN with a wire load on each
.param clk_slew=375p cload=50f p_wire=12.5f pn_wire=12.5f
.param ramp={clk_slew/0.6}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} 4n 10n)
* all four latches take the same D, so that P carries every rise input when they write 1 and PN every
* fall input when they write 0
* the edge at 2n sets Q low, 12n writes 1, 22n holds it, 32n writes 0 and 42n holds it
vd d 0 pwl(0 0 9n 0 9.05n {vdd} 29n {vdd} 29.05n 0)
xpulse p pn clk vdd 0 CSP3L_PG_X1
cp_wire p 0 {p_wire}
cpn_wire pn 0 {pn_wire}
xlatch0 q0 d p pn vdd 0 CSP3L_X1
xlatch1 q1 d p pn vdd 0 CSP3L_X1
xlatch2 q2 d p pn vdd 0 CSP3L_X1
xlatch3 q3 d p pn vdd 0 CSP3L_X1
cload0 q0 0 {cload}
cload1 q1 0 {cload}
cload2 q2 0 {cload}
cload3 q3 0 {cload}

* a 10p step gave the q_error and pulse widths of a 1p run to three digits (schematic, ss, 150f on every Q),
* in 16 s instead of 147 s
.tran 10p 52n
* distance of each Q from its rail after each write, and its worst over each hold cycle, so that a pulse
* that moves Q before the keeper restores it still counts
.meas tran q0_write_high find par('abs(vdd-v(q0))') at=21n
.meas tran q0_hold_high max par('abs(vdd-v(q0))') from=22n to=31n
.meas tran q0_write_low find par('abs(v(q0))') at=41n
.meas tran q0_hold_low max par('abs(v(q0))') from=42n to=51n
.meas tran q1_write_high find par('abs(vdd-v(q1))') at=21n
.meas tran q1_hold_high max par('abs(vdd-v(q1))') from=22n to=31n
.meas tran q1_write_low find par('abs(v(q1))') at=41n
.meas tran q1_hold_low max par('abs(v(q1))') from=42n to=51n
.meas tran q2_write_high find par('abs(vdd-v(q2))') at=21n
.meas tran q2_hold_high max par('abs(vdd-v(q2))') from=22n to=31n
.meas tran q2_write_low find par('abs(v(q2))') at=41n
.meas tran q2_hold_low max par('abs(v(q2))') from=42n to=51n
.meas tran q3_write_high find par('abs(vdd-v(q3))') at=21n
.meas tran q3_hold_high max par('abs(vdd-v(q3))') from=22n to=31n
.meas tran q3_write_low find par('abs(v(q3))') at=41n
.meas tran q3_hold_low max par('abs(v(q3))') from=42n to=51n
.meas tran q0_error param='max(max(q0_write_high, q0_hold_high), max(q0_write_low, q0_hold_low))/vdd'
.meas tran q1_error param='max(max(q1_write_high, q1_hold_high), max(q1_write_low, q1_hold_low))/vdd'
.meas tran q2_error param='max(max(q2_write_high, q2_hold_high), max(q2_write_low, q2_hold_low))/vdd'
.meas tran q3_error param='max(max(q3_write_high, q3_hold_high), max(q3_write_low, q3_hold_low))/vdd'
.meas tran q_error param='max(max(q0_error, q1_error), max(q2_error, q3_error))'

* P at 12n, where all four rise inputs load it, and PN at 32n, where all four fall inputs do
.meas tran p_width trig v(p) val={vdd/2} rise=2 targ v(p) val={vdd/2} fall=2
.meas tran pn_width trig v(pn) val={vdd/2} fall=4 targ v(pn) val={vdd/2} rise=4
* P after PN at 32n
.meas tran p_lag_start trig v(pn) val={vdd/2} fall=4 targ v(p) val={vdd/2} rise=4
.meas tran p_lag_end trig v(pn) val={vdd/2} rise=4 targ v(p) val={vdd/2} fall=4
.end
