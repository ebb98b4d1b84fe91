sg13g2_inv_1 driving a fixed load, energy per cycle as versus_dfrbp takes it
.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option seed=1
.temp 25
.param vdd=1.2 cload=20f slew=96.6p period=2n cycles=32
.param ramp={slew/0.6}
.param window_from={2*period} window_to={(2+cycles)*period}

vload vdd_load 0 {vdd}
vidle vdd_idle 0 {vdd}
vin in 0 pulse({vdd} 0 0.2n {ramp} {ramp} {period/2-ramp} {period})
xload out_load in vdd_load 0 sg13g2_inv_1
xidle out_idle in vdd_idle 0 sg13g2_inv_1
cload out_load 0 {cload}

.tran 10p {window_to}
.meas tran charge_load integ i(vload) from={window_from} to={window_to}
.meas tran charge_idle integ i(vidle) from={window_from} to={window_to}
.meas tran energy_per_cycle param='-vdd*(charge_load-charge_idle)/cycles'
.meas tran load_capacitance param='cload'
.meas tran supply param='vdd'
.end
