shared fanout of CSP3L_PG_X1, four CSP3L_X1 on its P and PN with a wire load on each
.param clk_slew=375p cload=50f p_wire=12.5f pn_wire=12.5f
.param ramp={clk_slew/0.6}

* setup and hold of CSP3L_X1, D against P falling, from the Liberty of each corner
.include ../lib/tt/csp3l_x1_constraints.sp
.include ../lib/ss/csp3l_x1_constraints.sp
* the deck sees no corner name, so the Liberty is picked by its supply, and any other supply stops the run
.param at_tt={abs(vdd-tt_vdd) < 1m} at_ss={abs(vdd-ss_vdd) < 1m}
.func pick(typical, slow) {at_tt ? typical : slow}
.param data_slew={pick(tt_data_slew_1, ss_data_slew_1)}
.param p_slew_1={pick(tt_p_slew_1, ss_p_slew_1)} p_slew_2={pick(tt_p_slew_2, ss_p_slew_2)}
.param setup_rise_1={pick(tt_setup_rise_1_1, ss_setup_rise_1_1)} setup_rise_2={pick(tt_setup_rise_1_2, ss_setup_rise_1_2)}
.param setup_fall_1={pick(tt_setup_fall_1_1, ss_setup_fall_1_1)} setup_fall_2={pick(tt_setup_fall_1_2, ss_setup_fall_1_2)}
.param hold_rise_1={pick(tt_hold_rise_1_1, ss_hold_rise_1_1)} hold_rise_2={pick(tt_hold_rise_1_2, ss_hold_rise_1_2)}
.param hold_fall_1={pick(tt_hold_fall_1_1, ss_hold_fall_1_1)} hold_fall_2={pick(tt_hold_fall_1_2, ss_hold_fall_1_2)}
* the table is linear in the P slew between its two points, as a timing tool reads it
.func at_p_slew(slew, fast, slow) {fast + (slow - fast)*(slew - p_slew_1)/(p_slew_2 - p_slew_1)}
.csparam corners={at_tt + at_ss}
.csparam rail={vdd}

* P closing at the latch pins after each CLK edge from 12n on, and its 20 % to 80 % fall. The first run measures
* them, and these values only place D for that run.
.param p_close_write_high=13n p_close_hold_high=23n p_close_write_low=33n p_close_hold_low=43n
.param p_slew_write_high=100p p_slew_hold_high=100p p_slew_write_low=100p p_slew_hold_low=100p
.param setup_rise={at_p_slew(p_slew_write_high, setup_rise_1, setup_rise_2)}
.param hold_fall={at_p_slew(p_slew_hold_high, hold_fall_1, hold_fall_2)}
.param setup_fall={at_p_slew(p_slew_write_low, setup_fall_1, setup_fall_2)}
.param hold_rise={at_p_slew(p_slew_hold_low, hold_rise_1, hold_rise_2)}
.param d_write_high={p_close_write_high - setup_rise} d_hold_high={p_close_hold_high + hold_fall}
.param d_write_low={p_close_write_low - setup_fall} d_hold_low={p_close_hold_low + hold_rise}
.param d_ramp={data_slew/0.6}
.csparam p_close_asked={p_close_write_high} d_write_high_asked={d_write_high}
.csparam setup_rise_used={setup_rise} hold_fall_used={hold_fall} setup_fall_used={setup_fall} hold_rise_used={hold_rise}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} 4n 10n)
* all four latches take the same D, so that P carries every rise input when they write 1 and PN every
* fall input when they write 0
* the edge at 2n sets Q low. D rises at the setup of the write of 1 at 12n, and falls at the hold of 22n, which
* writes nothing. It rises again at 27n with P low, falls at the setup of the write of 0 at 32n and rises at the
* hold of 42n. Each D edge is timed at its 50 % point with the first D slew of the tables.
vd d 0 pwl(0 0 {d_write_high - d_ramp/2} 0 {d_write_high + d_ramp/2} {vdd} {d_hold_high - d_ramp/2} {vdd}
+ {d_hold_high + d_ramp/2} 0 27n 0 {27n + d_ramp} {vdd} {d_write_low - d_ramp/2} {vdd} {d_write_low + d_ramp/2} 0
+ {d_hold_low - d_ramp/2} 0 {d_hold_low + d_ramp/2} {vdd})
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

.control
if corners <> 1
  echo "Error: the supply is that of no characterised corner of CSP3L_X1, so the bench has no setup and hold"
  quit 1
end
let middle = rail/2
let low = 0.2*rail
let high = 0.8*rail

* first run, for the P edges
* a 10p step gave the q_error and pulse widths of a 1p run to three digits (schematic, ss, 150f on every Q),
* in 16 s instead of 147 s
tran 10p 52n
meas tran p_close_write_high when v(p)=$&middle fall=2
meas tran p_close_hold_high when v(p)=$&middle fall=3
meas tran p_close_write_low when v(p)=$&middle fall=4
meas tran p_close_hold_low when v(p)=$&middle fall=5
meas tran p_slew_write_high trig v(p) val=$&high fall=2 targ v(p) val=$&low fall=2
meas tran p_slew_hold_high trig v(p) val=$&high fall=3 targ v(p) val=$&low fall=3
meas tran p_slew_write_low trig v(p) val=$&high fall=4 targ v(p) val=$&low fall=4
meas tran p_slew_hold_low trig v(p) val=$&high fall=5 targ v(p) val=$&low fall=5
alterparam p_close_write_high=$&p_close_write_high
alterparam p_close_hold_high=$&p_close_hold_high
alterparam p_close_write_low=$&p_close_write_low
alterparam p_close_hold_low=$&p_close_hold_low
alterparam p_slew_write_high=$&p_slew_write_high
alterparam p_slew_hold_high=$&p_slew_hold_high
alterparam p_slew_write_low=$&p_slew_write_low
alterparam p_slew_hold_low=$&p_slew_hold_low
reset

* second run, D at the setup and hold of each P edge
tran 10p 52n
meas tran d_write_high when v(d)=$&middle rise=1
meas tran p_close_moved when v(p)=$&middle fall=2
* the D that the first run's P edge asked for, and the shift of that edge under the new D
let d_write_high_error = d_write_high - d_write_high_asked
let p_close_shift = p_close_moved - p_close_asked
* one vector a line, since print names the plot of each where they come from two
print setup_rise_used
print hold_fall_used
print setup_fall_used
print hold_rise_used
print d_write_high_error p_close_shift
* distance of each Q from its rail after each write, and its worst over each hold cycle, so that a pulse
* that moves Q before the keeper restores it still counts
let q0_high = abs(rail - v(q0))
let q1_high = abs(rail - v(q1))
let q2_high = abs(rail - v(q2))
let q3_high = abs(rail - v(q3))
let q0_low = abs(v(q0))
let q1_low = abs(v(q1))
let q2_low = abs(v(q2))
let q3_low = abs(v(q3))
meas tran q0_write_high find q0_high at=21n
meas tran q0_hold_high max q0_high from=22n to=31n
meas tran q0_write_low find q0_low at=41n
meas tran q0_hold_low max q0_low from=42n to=51n
meas tran q1_write_high find q1_high at=21n
meas tran q1_hold_high max q1_high from=22n to=31n
meas tran q1_write_low find q1_low at=41n
meas tran q1_hold_low max q1_low from=42n to=51n
meas tran q2_write_high find q2_high at=21n
meas tran q2_hold_high max q2_high from=22n to=31n
meas tran q2_write_low find q2_low at=41n
meas tran q2_hold_low max q2_low from=42n to=51n
meas tran q3_write_high find q3_high at=21n
meas tran q3_hold_high max q3_high from=22n to=31n
meas tran q3_write_low find q3_low at=41n
meas tran q3_hold_low max q3_low from=42n to=51n
let q0_error = max(max(q0_write_high, q0_hold_high), max(q0_write_low, q0_hold_low))/rail
let q1_error = max(max(q1_write_high, q1_hold_high), max(q1_write_low, q1_hold_low))/rail
let q2_error = max(max(q2_write_high, q2_hold_high), max(q2_write_low, q2_hold_low))/rail
let q3_error = max(max(q3_write_high, q3_hold_high), max(q3_write_low, q3_hold_low))/rail
let q_error = max(max(q0_error, q1_error), max(q2_error, q3_error))
print q0_error q1_error q2_error q3_error q_error

* P at 12n, where all four rise inputs load it, and PN at 32n, where all four fall inputs do
meas tran p_width trig v(p) val=$&middle rise=2 targ v(p) val=$&middle fall=2
meas tran pn_width trig v(pn) val=$&middle fall=4 targ v(pn) val=$&middle rise=4
* P after PN at 32n
meas tran p_lag_start trig v(pn) val=$&middle fall=4 targ v(p) val=$&middle rise=4
meas tran p_lag_end trig v(pn) val=$&middle rise=4 targ v(p) val=$&middle fall=4
.endc
.end
