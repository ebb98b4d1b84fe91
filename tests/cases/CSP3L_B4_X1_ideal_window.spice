* ideal bank for the bank window hold bench's own tests, four ideal registers on one CLK with every parameter set by
* the deck that includes it, as in CP3L_X1_ideal_window.spice.
* the window of bit k closes lagk later than rise_close (D high) or fall_close (D low) after CLK, and leakk is
* its own resistance from Q to VSS.
.subckt CSP3L_B4_X1 Q[0] Q[1] Q[2] Q[3] CLK D[0] D[1] D[2] D[3] VDD VSS
xbit0 Q[0] CLK D[0] VDD VSS ideal_bit lag={lag0} leak={leak0}
xbit1 Q[1] CLK D[1] VDD VSS ideal_bit lag={lag1} leak={leak1}
xbit2 Q[2] CLK D[2] VDD VSS ideal_bit lag={lag2} leak={leak2}
xbit3 Q[3] CLK D[3] VDD VSS ideal_bit lag={lag3} leak={leak3}
.ends

.subckt ideal_bit Q CLK D VDD VSS lag=0 leak=1t
oopen CLK VSS clock_open VSS open_line
ropen clock_open VSS 1k
orise CLK VSS rise_late VSS rise_line
rrise rise_late VSS 1k
ofall CLK VSS fall_late VSS fall_line
rfall fall_late VSS 1k
odata D VSS data VSS data_line
rdata data VSS 1k
bset Q VSS i={1m*(v(Q)-v(VDD))*on(v(clock_open), v(VDD))*(1-on(v(rise_late), v(VDD)))*on(v(data), v(VDD))}
breset Q VSS i={1m*v(Q)*on(v(clock_open), v(VDD))*(1-on(v(fall_late), v(VDD)))*(1-on(v(data), v(VDD)))}
bkeep Q VSS i={keep*(v(Q)-v(VDD)*on(v(Q), v(VDD)))}
rcreep Q D {creep}
rleak Q VSS {leak}
cq Q VSS 20f
.model open_line ltra nosteplimit len=1 r=0 g=0 l={1k*open_delay} c={open_delay/1k}
.model rise_line ltra nosteplimit len=1 r=0 g=0 l={1k*(rise_close+lag)} c={(rise_close+lag)/1k}
.model fall_line ltra nosteplimit len=1 r=0 g=0 l={1k*(fall_close+lag)} c={(fall_close+lag)/1k}
.model data_line ltra nosteplimit len=1 r=0 g=0 l={1k*data_delay} c={data_delay/1k}
.func on(level, rail) {1/(1+exp(-(level-rail/2)/0.01))}
.ends
