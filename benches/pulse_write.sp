pulse write of CP3L_X1 at the bench's clock slew and load
.param clk_slew=375p cload=50f
.param ramp={clk_slew/0.6}

vdd vdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} 2n {ramp} {ramp} 4n 10n)
vd d 0 pwl(0 0 9n 0 9.05n {vdd} 19n {vdd} 19.05n 0)
xdut q clk d vdd 0 CP3L_X1
cload q 0 {cload}

* the first edge sets Q low from the power-up state, the second writes 1 and the third writes 0
.tran 1p 32n
.meas tran q_high find v(q) at=21n
.meas tran q_low find v(q) at=31n
.meas tran q_error param='max(abs(vdd-q_high), abs(q_low))/vdd'
.end
