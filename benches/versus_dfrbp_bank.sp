CSP3L_B4_X1 against sg13g2_dfrbp_1 in delay and energy, per bit
.param slew=96.6p cload=23.4f period=2n
.param ramp={slew/0.6}
.param clock_start=0.2n data_change=1.4n
.param timing_edge=2.5n preset_check=1.35n settled_lead=1n
.csparam vdd_level={vdd}
.csparam ramp_length={ramp}
.csparam period_length={period}
.csparam change_delay={data_change}
.csparam edge_time={timing_edge}
.csparam check_time={preset_check}
.csparam first_lead={settled_lead}

* supplies
vbank vdd_bank 0 {vdd}
vdfrbp vdd_dfrbp 0 {vdd}
vdrive_bank vdd_drive_bank 0 {vdd}
vdrive_dfrbp vdd_drive_dfrbp 0 {vdd}
vclock_idle vdd_clock_idle 0 {vdd}
vdata_idle vdd_data_idle 0 {vdd}
vtiming vdd_timing 0 {vdd}

* energy runs, one clock driver and four data drivers for the bank
vclock_drive clock_drive 0 pulse({vdd} 0 {clock_start} {ramp} {ramp} {period/2-ramp} {period})
vdata_drive data_drive 0 pulse({vdd} {vdd} {data_change} {ramp} {ramp} {period-ramp} {2*period})
xclock_bank clock_bank clock_drive vdd_drive_bank 0 sg13g2_inv_1
xdata_bank0 data_bank0 data_drive vdd_drive_bank 0 sg13g2_inv_1
xdata_bank1 data_bank1 data_drive vdd_drive_bank 0 sg13g2_inv_1
xdata_bank2 data_bank2 data_drive vdd_drive_bank 0 sg13g2_inv_1
xdata_bank3 data_bank3 data_drive vdd_drive_bank 0 sg13g2_inv_1
xclock_dfrbp clock_dfrbp clock_drive vdd_drive_dfrbp 0 sg13g2_inv_1
xdata_dfrbp data_dfrbp data_drive vdd_drive_dfrbp 0 sg13g2_inv_1
xclock_idle clock_idle clock_drive vdd_clock_idle 0 sg13g2_inv_1
xdata_idle data_idle data_drive vdd_data_idle 0 sg13g2_inv_1
xbank q_bank0 q_bank1 q_bank2 q_bank3 clock_bank data_bank0 data_bank1 data_bank2 data_bank3 vdd_bank 0
+ CSP3L_B4_X1
xdfrbp q_dfrbp qn_dfrbp clock_dfrbp data_dfrbp vdd_dfrbp vdd_dfrbp 0 sg13g2_dfrbp_1
cload_bank0 q_bank0 0 {cload}
cload_bank1 q_bank1 0 {cload}
cload_bank2 q_bank2 0 {cload}
cload_bank3 q_bank3 0 {cload}
cload_dfrbp q_dfrbp 0 {cload}

* delay runs, ideal ramps at the pins
* every bit of a bank moves the same way, which loads P or PN the most
vclock_timing clock_timing 0 pwl(0 0 {clock_start} 0 {clock_start+ramp} {vdd} {clock_start+period/2} {vdd}
+ {clock_start+period/2+ramp} 0 {timing_edge-ramp/2} 0 {timing_edge+ramp/2} {vdd})
vd_bank_rise0 d_bank_rise0 0 pwl(0 0 {timing_edge-settled_lead-ramp/2} 0 {timing_edge-settled_lead+ramp/2} {vdd})
vd_bank_rise1 d_bank_rise1 0 pwl(0 0 {timing_edge-settled_lead-ramp/2} 0 {timing_edge-settled_lead+ramp/2} {vdd})
vd_bank_rise2 d_bank_rise2 0 pwl(0 0 {timing_edge-settled_lead-ramp/2} 0 {timing_edge-settled_lead+ramp/2} {vdd})
vd_bank_rise3 d_bank_rise3 0 pwl(0 0 {timing_edge-settled_lead-ramp/2} 0 {timing_edge-settled_lead+ramp/2} {vdd})
vd_bank_fall0 d_bank_fall0 0 pwl(0 {vdd} {timing_edge-settled_lead-ramp/2} {vdd} {timing_edge-settled_lead+ramp/2} 0)
vd_bank_fall1 d_bank_fall1 0 pwl(0 {vdd} {timing_edge-settled_lead-ramp/2} {vdd} {timing_edge-settled_lead+ramp/2} 0)
vd_bank_fall2 d_bank_fall2 0 pwl(0 {vdd} {timing_edge-settled_lead-ramp/2} {vdd} {timing_edge-settled_lead+ramp/2} 0)
vd_bank_fall3 d_bank_fall3 0 pwl(0 {vdd} {timing_edge-settled_lead-ramp/2} {vdd} {timing_edge-settled_lead+ramp/2} 0)
vd_dfrbp_rise d_dfrbp_rise 0 pwl(0 0 {timing_edge-settled_lead-ramp/2} 0 {timing_edge-settled_lead+ramp/2} {vdd})
vd_dfrbp_fall d_dfrbp_fall 0 pwl(0 {vdd} {timing_edge-settled_lead-ramp/2} {vdd} {timing_edge-settled_lead+ramp/2} 0)
xbank_rise q_bank_rise0 q_bank_rise1 q_bank_rise2 q_bank_rise3 clock_timing
+ d_bank_rise0 d_bank_rise1 d_bank_rise2 d_bank_rise3 vdd_timing 0 CSP3L_B4_X1
xbank_fall q_bank_fall0 q_bank_fall1 q_bank_fall2 q_bank_fall3 clock_timing
+ d_bank_fall0 d_bank_fall1 d_bank_fall2 d_bank_fall3 vdd_timing 0 CSP3L_B4_X1
xdfrbp_rise q_dfrbp_rise qn_dfrbp_rise clock_timing d_dfrbp_rise vdd_timing vdd_timing 0 sg13g2_dfrbp_1
xdfrbp_fall q_dfrbp_fall qn_dfrbp_fall clock_timing d_dfrbp_fall vdd_timing vdd_timing 0 sg13g2_dfrbp_1
cload_bank_rise0 q_bank_rise0 0 {cload}
cload_bank_rise1 q_bank_rise1 0 {cload}
cload_bank_rise2 q_bank_rise2 0 {cload}
cload_bank_rise3 q_bank_rise3 0 {cload}
cload_bank_fall0 q_bank_fall0 0 {cload}
cload_bank_fall1 q_bank_fall1 0 {cload}
cload_bank_fall2 q_bank_fall2 0 {cload}
cload_bank_fall3 q_bank_fall3 0 {cload}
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
compose q_toggles values 0 0 32 16
let cycles = 32
let bits = 4
let window_from = 2*period_length
let window_to = window_from + cycles*period_length
let energy_bank = vector(4)
let energy_dfrbp = vector(4)
* a cap of 100 ps in place of the 10 ps print step lets the still part of each cycle go in long steps.
* trtol=1 keeps the edges as fine as before. With ngspice's default of 7 and the larger cap, the flip-flop's energy moved by 2 %.
option trtol=1
let pattern = 0
while pattern < 4
  let level_first = vdd_level*(1 - data_first[pattern])
  let level_second = vdd_level*(1 - data_second[pattern])
  let data_delay = change_delay + data_shift[pattern]*period_length
  let data_period = data_repeat[pattern]*period_length
  let data_width = data_period/2 - ramp_length
  alter @vdata_drive[pulse] = [ $&level_first $&level_second $&data_delay $&ramp_length $&ramp_length $&data_width $&data_period ]
  tran 10p $&window_to 0 100p
  meas tran charge_bank integ i(vbank) from=$&window_from to=$&window_to
  meas tran charge_dfrbp integ i(vdfrbp) from=$&window_from to=$&window_to
  meas tran charge_drive_bank integ i(vdrive_bank) from=$&window_from to=$&window_to
  meas tran charge_drive_dfrbp integ i(vdrive_dfrbp) from=$&window_from to=$&window_to
  meas tran charge_clock_idle integ i(vclock_idle) from=$&window_from to=$&window_to
  meas tran charge_data_idle integ i(vdata_idle) from=$&window_from to=$&window_to
  let charge_idle_bank = charge_clock_idle + bits*charge_data_idle
  let charge_idle_dfrbp = charge_clock_idle + charge_data_idle
  let energy_bank[pattern] = -vdd_level*(charge_bank + charge_drive_bank - charge_idle_bank)/(cycles*bits)
  let energy_dfrbp[pattern] = -vdd_level*(charge_dfrbp + charge_drive_dfrbp - charge_idle_dfrbp)/cycles
  let points = length(time)
  let inside = time[1,points-1] gt window_from
  let cycle_phase = time - period_length*floor(time/period_length)
  let after_change = cycle_phase[1,points-1] gt change_delay
  foreach name bank0 bank1 bank2 bank3 dfrbp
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
  destroy all
  let pattern = pattern + 1
end

* ngspice's default again, for the delay runs
option trtol=7

* delay runs, first with data settled, then over data arrival, each bit with its own lead
* the energy sources stop first, so that their cells stay quiet
let idle_high = period_length/2 - ramp_length
alter @vclock_drive[pulse] = [ $&vdd_level 0 1 $&ramp_length $&ramp_length $&idle_high $&period_length ]
alter @vdata_drive[pulse] = [ $&vdd_level $&vdd_level 1 $&ramp_length $&ramp_length $&idle_high $&period_length ]
set tracks = ( bank_rise0 bank_rise1 bank_rise2 bank_rise3 bank_fall0 bank_fall1 bank_fall2 bank_fall3 dfrbp_rise dfrbp_fall )
compose rising values 1 1 1 1 0 0 0 0 1 0
* the bank's window at ss passes D that arrives 1 ns after CLK, so the search runs to 2 ns after it
let last_lead = -2e-9
source benches/data_arrival_search.sp

* figures in joules and seconds, bank figures per bit
let energy_bank_hold0 = energy_bank[0]
let energy_bank_hold1 = energy_bank[1]
let energy_bank_a1 = energy_bank[2]
let energy_bank_a05 = energy_bank[3]
let energy_dfrbp_hold0 = energy_dfrbp[0]
let energy_dfrbp_hold1 = energy_dfrbp[1]
let energy_dfrbp_a1 = energy_dfrbp[2]
let energy_dfrbp_a05 = energy_dfrbp[3]
print energy_bank_hold0 energy_bank_hold1 energy_bank_a05 energy_bank_a1
print energy_dfrbp_hold0 energy_dfrbp_hold1 energy_dfrbp_a05 energy_dfrbp_a1
let clkq_bank_rise = vecmax(clkq[0,3])
let clkq_bank_fall = vecmax(clkq[4,7])
let clkq_dfrbp_rise = clkq[8]
let clkq_dfrbp_fall = clkq[9]
print clkq_bank_rise clkq_bank_fall clkq_dfrbp_rise clkq_dfrbp_fall
let dq_bank_rise0 = best_dq[0]
let dq_bank_rise1 = best_dq[1]
let dq_bank_rise2 = best_dq[2]
let dq_bank_rise3 = best_dq[3]
let dq_bank_fall0 = best_dq[4]
let dq_bank_fall1 = best_dq[5]
let dq_bank_fall2 = best_dq[6]
let dq_bank_fall3 = best_dq[7]
let dq_dfrbp_rise = best_dq[8]
let dq_dfrbp_fall = best_dq[9]
print dq_bank_rise0 dq_bank_rise1 dq_bank_rise2 dq_bank_rise3
print dq_bank_fall0 dq_bank_fall1 dq_bank_fall2 dq_bank_fall3
print dq_dfrbp_rise dq_dfrbp_fall
let lead_bank_rise0 = best_lead[0]
let lead_bank_rise1 = best_lead[1]
let lead_bank_rise2 = best_lead[2]
let lead_bank_rise3 = best_lead[3]
let lead_bank_fall0 = best_lead[4]
let lead_bank_fall1 = best_lead[5]
let lead_bank_fall2 = best_lead[6]
let lead_bank_fall3 = best_lead[7]
let lead_dfrbp_rise = best_lead[8]
let lead_dfrbp_fall = best_lead[9]
print lead_bank_rise0 lead_bank_rise1 lead_bank_rise2 lead_bank_rise3
print lead_bank_fall0 lead_bank_fall1 lead_bank_fall2 lead_bank_fall3
print lead_dfrbp_rise lead_dfrbp_fall

* ratios, a bit of the bank over dfrbp, the worse hold, bit or edge
let energy_ratio_a0 = vecmax(energy_bank[0,1]/energy_dfrbp[0,1])
let energy_ratio_a05 = energy_bank_a05/energy_dfrbp_a05
let energy_ratio_a1 = energy_bank_a1/energy_dfrbp_a1
let edge_ratios = vector(2)
let edge_ratios[0] = vecmax(best_dq[0,3])/dq_dfrbp_rise
let edge_ratios[1] = vecmax(best_dq[4,7])/dq_dfrbp_fall
let dq_ratio = vecmax(edge_ratios)
let edge_ratios[0] = clkq_bank_rise/clkq_dfrbp_rise
let edge_ratios[1] = clkq_bank_fall/clkq_dfrbp_fall
let clkq_ratio = vecmax(edge_ratios)
print energy_ratio_a0 energy_ratio_a05 energy_ratio_a1 dq_ratio clkq_ratio
.endc
.end
