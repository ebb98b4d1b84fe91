late data through the open window of CP3L_X1, at the lightest load
.param data_delay=330p cload=1f
.param ramp={0.0966n/0.6}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} 4n 10n)
* edge 2 finds D low and D rises data_delay after CLK crosses half the supply; edge 4 finds D high long before
vd d 0 pwl(0 0 {12n+ramp/2+data_delay} 0 {12n+ramp/2+data_delay+20p} {vdd} 17n {vdd} 17.02n 0 27n 0 27.02n {vdd})
xdut q clk d vdd 0 CP3L_X1
cload q 0 {cload}

.tran 1p 42n
.meas tran clk_q_late trig v(clk) val={vdd/2} rise=2 targ v(q) val={vdd/2} rise=1
.meas tran clk_q_settled trig v(clk) val={vdd/2} rise=4 targ v(q) val={vdd/2} rise=2
.end
