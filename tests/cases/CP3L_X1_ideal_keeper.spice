* ideal register for the keeper hold bench's own tests, with every parameter set by the deck that includes it.
* the window opens as CLK rises through half the supply and closes where a copy of CLK through an RC of close_time
* does; D reaches the window through an RC of filter_time. keep is the keeper's conductance and creep a resistance
* from D to Q.
* damp the trapezoidal rule, which rings on the stiff write when the long holds take 50 ns steps
.option xmu=0.2
.subckt CP3L_X1 Q CLK D VDD VSS
rclose CLK clock_late 1k
cclose clock_late VSS {close_time/1k}
rfilter D data 1k
cfilter data VSS {filter_time/1k}
bwrite Q VSS i={1m*(v(Q)-v(VDD)*on(v(data), v(VDD)))*on(v(CLK), v(VDD))*(1-on(v(clock_late), v(VDD)))}
bkeep Q VSS i={keep*(v(Q)-v(VDD)*on(v(Q), v(VDD)))}
rcreep Q D {creep}
cq Q VSS 20f
.func on(level, rail) {1/(1+exp(-(level-rail/2)/0.01))}
.ends
