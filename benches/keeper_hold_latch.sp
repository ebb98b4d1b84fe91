keeper hold of CSP3L_X1: 1 uA against Q after each write, P stopped low and held high for 100 us with D opposite to Q, and D glitches in the pulse
* the lightest load, on which a Q that nothing holds moves fastest
.param slew=96.6p cload=1f ihold=1u
.param ramp={slew/0.6}
.csparam vdd_level={vdd}
.csparam ramp_length={ramp}

vdd vdd 0 {vdd}
* edge 1 at 2n brings Q low whatever its power-up state, edge 2 at 6n writes 1 and edge 3 at 20n writes 0
* CLK stays low, with no edge, through each pull, so P stays low and PN high
vclk clk 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 3.5n {vdd} {3.5n+ramp} 0
+ 6n 0 {6n+ramp} {vdd} 7.5n {vdd} {7.5n+ramp} 0
+ 20n 0 {20n+ramp} {vdd} 21.5n {vdd} {21.5n+ramp} 0)
vd d 0 pwl(0 0 4.5n 0 4.52n {vdd} 18.5n {vdd} 18.52n 0)
xpulse p pn clk vdd 0 CSP3L_PG_X1
xdut q d p pn vdd 0 CSP3L_X1
cload q 0 {cload}

* the generator ends every pulse whatever CLK does, so a second latch takes P and PN from the bench for the stopped
* cases, and rests with P low and D at 0 until then
vp p_held 0 pwl(0 0 1 0)
vpn pn_held 0 pwl(0 {vdd} 1 {vdd})
vd_held d_held 0 pwl(0 0 1 0)
xheld q_held d_held p_held pn_held vdd 0 CSP3L_X1
cload_held q_held 0 {cload}

* after Q = 1: 1 uA out of Q to ground from 8n to 18n
ipull q 0 pwl(0 0 8n 0 8.02n {ihold} 18n {ihold} 18.02n 0)
* after Q = 0: 1 uA from VDD into Q from 22n to 32n
ipush vdd q pwl(0 0 22n 0 22.02n {ihold} 32n {ihold} 32.02n 0)

.control
* each figure is the worst distance of Q from the rail that it should hold, over the judged times, in VDD
let q_error_pull = 0
let q_error_glitch = 0
let q_error_stopped = 0
let q_error_open = 0
let pulse_start = 0
let pulse_end = 0
let half = vdd_level/2

* pulls, with the sources above, and the start and end of the first pulse of P after CLK for the glitches
* a 10p step gave the q_error of a 1p run to six digits (extracted, ss), in 4 s instead of 32 s
tran 10p 32.1n
let rail = vdd_level*(time lt 20e-9)
let judged = (time ge 8e-9)*(time le 18.02e-9) + (time ge 22e-9)*(time le 32.02e-9)
let q_error_pull = vecmax(abs(v(q) - rail)*judged)/vdd_level
meas tran p_rise when v(p)=$&half rise=1
meas tran p_fall when v(p)=$&half fall=1
let pulse_start = p_rise - 2e-9 - ramp_length/2
let pulse_end = p_fall - 2e-9 - ramp_length/2
destroy all
alter @ipull[pwl] = [ 0 0 1 0 ]
alter @ipush[pwl] = [ 0 0 1 0 ]

* glitches, with CLK rising every 3 ns. The first edge writes 0, the next ten each meet a glitch of D to 1, one edge
* writes 1 and the last ten each meet a glitch of D to 0. The glitches cross half the supply at ten evenly spaced
* times inside the pulse of P, each in a 20 ps ramp, stay 50 ps at the far rail and return in another 20 ps.
* The latch is open while P is high, as CP3L_X1 is in its window, so Q stays still only if the path from D filters
* a glitch this short.
let first_edge = 1e-9
let period = 3e-9
let clock_high = 1.5e-9
let edges = 22
let write_one = 11
let offset_step = (pulse_end - pulse_start)/10
let offset_first = pulse_start + offset_step/2
let glitch_ramp = 20e-12
let glitch_top = 50e-12
let clock_points = vector(2 + 8*edges)*0
let data_points = vector(6 + 8*(edges - 2))*0
let n = 2
let d = 2
let level = 0
let j = 0
while j < edges
  let edge = first_edge + j*period
  let fall = edge + clock_high
  let clock_points[n] = edge - ramp_length/2
  let clock_points[n+1] = 0
  let clock_points[n+2] = edge + ramp_length/2
  let clock_points[n+3] = vdd_level
  let clock_points[n+4] = fall - ramp_length/2
  let clock_points[n+5] = vdd_level
  let clock_points[n+6] = fall + ramp_length/2
  let clock_points[n+7] = 0
  let n = n + 8
  if j = write_one
    * D rises halfway between the last fall and this edge, which writes 1
    let change = edge - (period - clock_high)/2
    let data_points[d] = change - ramp_length/2
    let data_points[d+1] = 0
    let data_points[d+2] = change + ramp_length/2
    let data_points[d+3] = vdd_level
    let d = d + 4
    let level = vdd_level
  end
  if j > 0
    if j ne write_one
      let case = j - 1 - (j gt write_one)*write_one
      let start = edge + offset_first + case*offset_step - glitch_ramp/2
      let data_points[d] = start
      let data_points[d+1] = level
      let data_points[d+2] = start + glitch_ramp
      let data_points[d+3] = vdd_level - level
      let data_points[d+4] = start + glitch_ramp + glitch_top
      let data_points[d+5] = vdd_level - level
      let data_points[d+6] = start + 2*glitch_ramp + glitch_top
      let data_points[d+7] = level
      let d = d + 8
    end
  end
  let j = j + 1
end
alter @vclk[pwl] = clock_points
alter @vd[pwl] = data_points
let low_from = first_edge + period - ramp_length
let low_to = first_edge + write_one*period - (period - clock_high)/2 - ramp_length
let high_from = first_edge + (write_one + 1)*period - ramp_length
let run_end = first_edge + edges*period
* a 10p step gave q_error_glitch within 3 % of a 1p run (extracted, tt and ss)
tran 10p $&run_end
let rail = vdd_level*(time ge low_to)
let judged = (time ge low_from)*(time le low_to) + (time ge high_from)
let q_error_glitch = vecmax(abs(v(q) - rail)*judged)/vdd_level
destroy all
alter @vclk[pwl] = [ 0 0 1 0 ]
alter @vd[pwl] = [ 0 0 1 0 ]

* the second latch, written 0 by a pulse of 1.5 ns, then stopped for 100 us with P low and D at 1 and held open for
* 100 us with P high, then stopped again with D at 0 and held open once more.
* P held high leaves the latch open, so Q must take the opposite D once as P rises and then stay at its rail for the
* rest of the hold. It is judged from 2 ns after P rises, when that write has settled.
let hold_time = 100e-6
let settle = 2e-9
let write_zero = 1e-9
let low_start = write_zero + 2.5e-9
let open_edge = low_start + hold_time + 1e-9
let open_end = open_edge + hold_time
let second_low = open_end + 1e-9
let second_open = second_low + hold_time + 1e-9
let run_end = second_open + hold_time
* P and D start low and rise on their first edge, and PN is the complement of P
let pulse_edges = vector(5)
let pulse_edges[0] = write_zero
let pulse_edges[1] = write_zero + 1.5e-9
let pulse_edges[2] = open_edge
let pulse_edges[3] = open_end
let pulse_edges[4] = second_open
let data_edges = vector(2)
let data_edges[0] = low_start
let data_edges[1] = second_low
let pulse_points = vector(2 + 4*length(pulse_edges))*0
let data_points = vector(2 + 4*length(data_edges))*0
let k = 0
while k < length(pulse_edges)
  let level = vdd_level*(k - 2*floor(k/2))
  let pulse_points[2+4*k] = pulse_edges[k] - ramp_length/2
  let pulse_points[3+4*k] = level
  let pulse_points[4+4*k] = pulse_edges[k] + ramp_length/2
  let pulse_points[5+4*k] = vdd_level - level
  if k < length(data_edges)
    let data_points[2+4*k] = data_edges[k] - ramp_length/2
    let data_points[3+4*k] = level
    let data_points[4+4*k] = data_edges[k] + ramp_length/2
    let data_points[5+4*k] = vdd_level - level
  end
  let k = k + 1
end
let complement_points = pulse_points
let k = 1
while k < length(pulse_points)
  let complement_points[k] = vdd_level - pulse_points[k]
  let k = k + 2
end
alter @vp[pwl] = pulse_points
alter @vpn[pwl] = complement_points
alter @vd_held[pwl] = data_points
* Gear integration, because the trapezoidal rule rang on Q after P rose and stayed high, by 0.078 VDD with 50n and
* with 1n largest steps, where 5p steps gave 0.0007 VDD (extracted, ss). With Gear a 50n largest step gave the
* figures of a 10n one, and the whole deck took 18 s instead of 40 s.
option method=gear
tran 1n $&run_end 0 50n
let low_rail = vdd_level*(time ge open_end)
let low_judged = (time ge (low_start - ramp_length/2))*(time le (open_edge - ramp_length/2))
let low_judged = low_judged + (time ge (second_low - ramp_length/2))*(time le (second_open - ramp_length/2))
let q_error_stopped = vecmax(abs(v(q_held) - low_rail)*low_judged)/vdd_level
let open_rail = vdd_level*(time lt second_low)
let open_judged = (time ge (open_edge + settle))*(time le open_end) + (time ge (second_open + settle))
let q_error_open = vecmax(abs(v(q_held) - open_rail)*open_judged)/vdd_level
destroy all

let q_error = q_error_pull
if q_error_glitch > q_error
  let q_error = q_error_glitch
end
if q_error_stopped > q_error
  let q_error = q_error_stopped
end
if q_error_open > q_error
  let q_error = q_error_open
end
print q_error_pull q_error_glitch q_error_stopped q_error_open q_error
.endc
.end
