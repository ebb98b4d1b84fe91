* ideal register for the window hold bench's own tests, with every parameter set by the deck that includes it.
* the window opens open_delay after CLK and closes rise_close (D high) or fall_close (D low) after it;
* D takes data_delay to reach the window, keep is the keeper's conductance, creep a resistance from D to Q and leak
* one from Q to VSS.
* each delay is a lossless ltra line, since the tra line of ngspice 45 read outside its memory under valgrind and
* aborted one deck. Without nosteplimit the ltra line holds each step to its delay, and a deck takes 9 s in place of 1 s.
.subckt CP3L_X1 Q CLK D VDD VSS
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
.model rise_line ltra nosteplimit len=1 r=0 g=0 l={1k*rise_close} c={rise_close/1k}
.model fall_line ltra nosteplimit len=1 r=0 g=0 l={1k*fall_close} c={fall_close/1k}
.model data_line ltra nosteplimit len=1 r=0 g=0 l={1k*data_delay} c={data_delay/1k}
.func on(level, rail) {1/(1+exp(-(level-rail/2)/0.01))}
.ends
