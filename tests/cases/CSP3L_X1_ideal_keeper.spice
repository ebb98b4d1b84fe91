* ideal generator and latch for the latch keeper hold bench's own tests, with every parameter set by the deck that
* includes them. P rises as CLK rises through half the supply and falls where a copy of CLK through an RC of
* pulse_time does, and PN is its complement. The latch is open while P is high and PN low, and D reaches it through
* an RC of filter_time. keep is the keeper's conductance and creep a resistance from D to Q.
.subckt CSP3L_PG_X1 P PN CLK VDD VSS
rclose CLK clock_late 1k
cclose clock_late VSS {pulse_time/1k}
bp P VSS v={v(VDD)*on(v(CLK), v(VDD))*(1-on(v(clock_late), v(VDD)))}
bpn PN VSS v={v(VDD) - v(P)}
.func on(level, rail) {1/(1+exp(-(level-rail/2)/0.01))}
.ends
.subckt CSP3L_X1 Q D P PN VDD VSS
rfilter D data 1k
cfilter data VSS {filter_time/1k}
bwrite Q VSS i={1m*(v(Q)-v(VDD)*on(v(data), v(VDD)))*on(v(P), v(VDD))*(1-on(v(PN), v(VDD)))}
bkeep Q VSS i={keep*(v(Q)-v(VDD)*on(v(Q), v(VDD)))}
rcreep Q D {creep}
cq Q VSS 20f
.func on(level, rail) {1/(1+exp(-(level-rail/2)/0.01))}
.ends
