ideal CLK and delay chain for the chain settling check of the versus benches
.param vdd=1.2 slew=96.6p period=2n cycles=4 clock_start=0.2n
.param ramp={slew/0.6}
.param chain_delay=0.3n chain_level=0 dip_delay=0.1n dip_depth=0
.csparam vdd_level={vdd}
.csparam period_length={period}
.csparam clock_first={clock_start}
.csparam cycle_count={cycles}

* CLK high for period/2 between its 50 % points, the chain at 50 % chain_delay after CLK
vclock clock 0 pulse(0 {vdd} {clock_start} {ramp} {ramp} {period/2-ramp} {period})
vfall fall 0 pulse({vdd} {chain_level*vdd} {clock_start+chain_delay} {ramp} {ramp} {period/2-ramp} {period})

* a dip below 50 % ahead of the chain's own fall
vdip dip 0 pulse(0 {dip_depth*vdd} {clock_start+dip_delay} {ramp} {ramp} {ramp} {period})
bchain chain 0 v=v(fall)-v(dip)

.control
let half = 0.5*vdd_level
let low = 0.1*vdd_level
let cycles = cycle_count
let window_from = 2*period_length
let window_to = window_from + cycles*period_length
let pattern = 0
setcs clock_node = clock
setcs chain_node = chain
tran 10p $&window_to
source benches/chain_settling.sp
.endc
.end
