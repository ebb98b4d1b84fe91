data moving inside the open window of CP3L_X1, at the lightest load
.param write_hold=250p idle_hold=200p cload=1f
.param ramp={0.0966n/0.6}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} 4n 10n)
* edge 2 writes a 1 and D falls write_hold after CLK; edge 3 has no write and D rises idle_hold after CLK
vd d 0 pwl(0 0 8n 0 8.02n {vdd} {12n+ramp/2+write_hold} {vdd} {12n+ramp/2+write_hold+20p} 0
+ {22n+ramp/2+idle_hold} 0 {22n+ramp/2+idle_hold+20p} {vdd})
xdut q clk d vdd 0 CP3L_X1
cload q 0 {cload}

.tran 1p 32n
.meas tran q_after_write find v(q) at=18n
.meas tran q_after_idle find v(q) at=28n
.meas tran q_peak_write max v(q) from=12n to=14n
.end
