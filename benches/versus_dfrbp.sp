CP3L_X1 against sg13g2_dfrbp_1 in delay and energy
* a period of 2.5 ns keeps CLK high for twice the window at ss, as the settling check asks
.param slew=96.6p cload=23.4f period=2.5n cycles=32
.param ramp={slew/0.6}
.param clock_start=0.2n data_change=1.8n
.param timing_edge=2.5n preset_check=1.35n settled_lead=1n
.csparam vdd_level={vdd}
.csparam ramp_length={ramp}
.csparam period_length={period}
.csparam change_delay={data_change}
.csparam edge_time={timing_edge}
.csparam check_time={preset_check}
.csparam first_lead={settled_lead}
.csparam clock_first={clock_start}
.csparam cycle_count={cycles}

* supplies
vcp3l vdd_cp3l 0 {vdd}
vdfrbp vdd_dfrbp 0 {vdd}
vdrive_cp3l vdd_drive_cp3l 0 {vdd}
vdrive_dfrbp vdd_drive_dfrbp 0 {vdd}
vdrive_idle vdd_drive_idle 0 {vdd}
vtiming vdd_timing 0 {vdd}

* energy runs
vclock_drive clock_drive 0 pulse({vdd} 0 {clock_start} {ramp} {ramp} {period/2-ramp} {period})
vdata_drive data_drive 0 pulse({vdd} {vdd} {data_change} {ramp} {ramp} {period-ramp} {2*period})
xclock_cp3l clock_cp3l clock_drive vdd_drive_cp3l 0 sg13g2_inv_1
xdata_cp3l data_cp3l data_drive vdd_drive_cp3l 0 sg13g2_inv_1
xclock_dfrbp clock_dfrbp clock_drive vdd_drive_dfrbp 0 sg13g2_inv_1
xdata_dfrbp data_dfrbp data_drive vdd_drive_dfrbp 0 sg13g2_inv_1
xclock_idle clock_idle clock_drive vdd_drive_idle 0 sg13g2_inv_1
xdata_idle data_idle data_drive vdd_drive_idle 0 sg13g2_inv_1
xcp3l q_cp3l clock_cp3l data_cp3l vdd_cp3l 0 CP3L_X1
xdfrbp q_dfrbp qn_dfrbp clock_dfrbp data_dfrbp vdd_dfrbp vdd_dfrbp 0 sg13g2_dfrbp_1
cload_cp3l q_cp3l 0 {cload}
cload_dfrbp q_dfrbp 0 {cload}

* delay runs, ideal ramps at the pins
vclock_timing clock_timing 0 pwl(0 0 {clock_start} 0 {clock_start+ramp} {vdd} {clock_start+period/2} {vdd}
+ {clock_start+period/2+ramp} 0 {timing_edge-ramp/2} 0 {timing_edge+ramp/2} {vdd})
vd_cp3l_rise d_cp3l_rise 0 pwl(0 0 {timing_edge-settled_lead-ramp/2} 0 {timing_edge-settled_lead+ramp/2} {vdd})
vd_cp3l_fall d_cp3l_fall 0 pwl(0 {vdd} {timing_edge-settled_lead-ramp/2} {vdd} {timing_edge-settled_lead+ramp/2} 0)
vd_dfrbp_rise d_dfrbp_rise 0 pwl(0 0 {timing_edge-settled_lead-ramp/2} 0 {timing_edge-settled_lead+ramp/2} {vdd})
vd_dfrbp_fall d_dfrbp_fall 0 pwl(0 {vdd} {timing_edge-settled_lead-ramp/2} {vdd} {timing_edge-settled_lead+ramp/2} 0)
xcp3l_rise q_cp3l_rise clock_timing d_cp3l_rise vdd_timing 0 CP3L_X1
xcp3l_fall q_cp3l_fall clock_timing d_cp3l_fall vdd_timing 0 CP3L_X1
xdfrbp_rise q_dfrbp_rise qn_dfrbp_rise clock_timing d_dfrbp_rise vdd_timing vdd_timing 0 sg13g2_dfrbp_1
xdfrbp_fall q_dfrbp_fall qn_dfrbp_fall clock_timing d_dfrbp_fall vdd_timing vdd_timing 0 sg13g2_dfrbp_1
cload_cp3l_rise q_cp3l_rise 0 {cload}
cload_cp3l_fall q_cp3l_fall 0 {cload}
cload_dfrbp_rise q_dfrbp_rise 0 {cload}
cload_dfrbp_fall q_dfrbp_fall 0 {cload}

.control
let half = 0.5*vdd_level
let low = 0.1*vdd_level
let high = 0.9*vdd_level

* energy patterns, holding 0, holding 1, toggling every cycle and every other cycle
* the driver inverts, so the source carries the complement of D
compose data_first values 0 1 0 0
compose data_second values 0 1 1 1
compose data_shift values 0 0 0 1
compose data_repeat values 2 2 2 4
let cycles = cycle_count
compose q_toggles values 0 0 1 0.5
let q_toggles = q_toggles*cycles
let window_from = 2*period_length
let window_to = window_from + cycles*period_length
let energy_cp3l = vector(4)
let energy_dfrbp = vector(4)
setcs clock_node = clock_cp3l
setcs chain_node = xcp3l.clk_delay_n
let pattern = 0
while pattern < 4
  let level_first = vdd_level*(1 - data_first[pattern])
  let level_second = vdd_level*(1 - data_second[pattern])
  let data_delay = change_delay + data_shift[pattern]*period_length
  let data_period = data_repeat[pattern]*period_length
  let data_width = data_period/2 - ramp_length
  alter @vdata_drive[pulse] = [ $&level_first $&level_second $&data_delay $&ramp_length $&ramp_length $&data_width $&data_period ]
  * a 2p step stopped with timestep too small at a clock corner. 10p runs through and is within 0.2 % of a 1p run.
  tran 10p $&window_to
  meas tran charge_cp3l integ i(vcp3l) from=$&window_from to=$&window_to
  meas tran charge_dfrbp integ i(vdfrbp) from=$&window_from to=$&window_to
  meas tran charge_drive_cp3l integ i(vdrive_cp3l) from=$&window_from to=$&window_to
  meas tran charge_drive_dfrbp integ i(vdrive_dfrbp) from=$&window_from to=$&window_to
  meas tran charge_drive_idle integ i(vdrive_idle) from=$&window_from to=$&window_to
  let energy_cp3l[pattern] = -vdd_level*(charge_cp3l + charge_drive_cp3l - charge_drive_idle)/cycles
  let energy_dfrbp[pattern] = -vdd_level*(charge_dfrbp + charge_drive_dfrbp - charge_drive_idle)/cycles
  let points = length(time)
  let inside = time[1,points-1] gt window_from
  let cycle_phase = time - period_length*floor(time/period_length)
  let after_change = cycle_phase[1,points-1] gt change_delay
  foreach name cp3l dfrbp
    let level = v(q_{$name}) gt half
    let flips = abs(level[1,points-1] - level[0,points-2])*inside
    let toggles = mean(flips)*(points-1)
    let stray = mean(flips*after_change)*(points-1)
    if abs(toggles - q_toggles[pattern]) > 0.5
      echo "Error: Q of $name toggled $&toggles times in data pattern $&pattern, not as the pattern asks"
    end
    if stray > 0.5
      echo "Error: Q of $name moved after D changed in the same cycle, in data pattern $&pattern"
    end
  end
  * settling of the chain's last node
  source benches/chain_settling.sp
  destroy all
  let pattern = pattern + 1
end

* delay runs, first with data settled, then over data arrival
* the energy sources stop first, so that their cells stay quiet
let idle_high = period_length/2 - ramp_length
alter @vclock_drive[pulse] = [ $&vdd_level 0 1 $&ramp_length $&ramp_length $&idle_high $&period_length ]
alter @vdata_drive[pulse] = [ $&vdd_level $&vdd_level 1 $&ramp_length $&ramp_length $&idle_high $&period_length ]
set tracks = ( cp3l_rise cp3l_fall dfrbp_rise dfrbp_fall )
compose rising values 1 0 1 0
let last_lead = -1e-9
source benches/data_arrival_search.sp

* figures in joules and seconds
let energy_cp3l_hold0 = energy_cp3l[0]
let energy_cp3l_hold1 = energy_cp3l[1]
let energy_cp3l_a1 = energy_cp3l[2]
let energy_cp3l_a05 = energy_cp3l[3]
let energy_dfrbp_hold0 = energy_dfrbp[0]
let energy_dfrbp_hold1 = energy_dfrbp[1]
let energy_dfrbp_a1 = energy_dfrbp[2]
let energy_dfrbp_a05 = energy_dfrbp[3]
print energy_cp3l_hold0 energy_cp3l_hold1 energy_cp3l_a05 energy_cp3l_a1
print energy_dfrbp_hold0 energy_dfrbp_hold1 energy_dfrbp_a05 energy_dfrbp_a1
let clkq_cp3l_rise = clkq[0]
let clkq_cp3l_fall = clkq[1]
let clkq_dfrbp_rise = clkq[2]
let clkq_dfrbp_fall = clkq[3]
print clkq_cp3l_rise clkq_cp3l_fall clkq_dfrbp_rise clkq_dfrbp_fall
let dq_cp3l_rise = best_dq[0]
let dq_cp3l_fall = best_dq[1]
let dq_dfrbp_rise = best_dq[2]
let dq_dfrbp_fall = best_dq[3]
let lead_cp3l_rise = best_lead[0]
let lead_cp3l_fall = best_lead[1]
let lead_dfrbp_rise = best_lead[2]
let lead_dfrbp_fall = best_lead[3]
print dq_cp3l_rise dq_cp3l_fall dq_dfrbp_rise dq_dfrbp_fall
print lead_cp3l_rise lead_cp3l_fall lead_dfrbp_rise lead_dfrbp_fall

* ratios, cp3l over dfrbp, the worse hold or edge
let energy_ratio_a0 = vecmax(energy_cp3l[0,1]/energy_dfrbp[0,1])
let energy_ratio_a05 = energy_cp3l_a05/energy_dfrbp_a05
let energy_ratio_a1 = energy_cp3l_a1/energy_dfrbp_a1
let dq_ratio = vecmax(best_dq[0,1]/best_dq[2,3])
let clkq_ratio = vecmax(clkq[0,1]/clkq[2,3])
print energy_ratio_a0 energy_ratio_a05 energy_ratio_a1 dq_ratio clkq_ratio
.endc
.end
