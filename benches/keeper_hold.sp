keeper hold of CP3L_X1: 1 uA against Q after each write, the clock stopped with D opposite to Q, and D glitches in the window
* the lightest load, on which a Q that nothing holds moves fastest
.param slew=96.6p cload=1f ihold=1u
.param ramp={slew/0.6}
.csparam vdd_level={vdd}
.csparam ramp_length={ramp}

vdd vdd 0 {vdd}
* edge 1 at 2n brings Q low whatever its power-up state, edge 2 at 6n writes 1, edge 3 at 20n writes 0;
* CLK stays low, with no edge, through each pull
vclk clk 0 pwl(0 0 2n 0 {2n+ramp} {vdd} 3.5n {vdd} {3.5n+ramp} 0
+ 6n 0 {6n+ramp} {vdd} 7.5n {vdd} {7.5n+ramp} 0
+ 20n 0 {20n+ramp} {vdd} 21.5n {vdd} {21.5n+ramp} 0)
vd d 0 pwl(0 0 4.5n 0 4.52n {vdd} 18.5n {vdd} 18.52n 0)
xdut q clk d vdd 0 CP3L_X1
cload q 0 {cload}

* after Q = 1: 1 uA out of Q to ground from 8n to 18n
ipull q 0 pwl(0 0 8n 0 8.02n {ihold} 18n {ihold} 18.02n 0)
* after Q = 0: 1 uA from VDD into Q from 22n to 32n
ipush vdd q pwl(0 0 22n 0 22.02n {ihold} 32n {ihold} 32.02n 0)

.control
* each figure is the worst distance of Q from the rail that it should hold, over the judged times, in VDD
let q_error_pull = 0
let q_error_glitch = 0
let q_error_stopped = 0

* pulls, with the sources above
* a 10p step gave the q_error of a 1p run (extracted, ss) to five digits, in 2.5 s instead of 26 s
tran 10p 32.1n
let rail = vdd_level*(time lt 20e-9)
let judged = (time ge 8e-9)*(time le 18.02e-9) + (time ge 22e-9)*(time le 32.02e-9)
let q_error_pull = vecmax(abs(v(q) - rail)*judged)/vdd_level
destroy all
alter @ipull[pwl] = [ 0 0 1 0 ]
alter @ipush[pwl] = [ 0 0 1 0 ]

* glitches, with CLK rising every 3 ns. The first edge writes 0, the next ten each meet a glitch of D to 1, one edge
* writes 1 and the last ten each meet a glitch of D to 0. A glitch crosses half the supply at its offset after CLK
* does, in a 20 ps ramp, stays 50 ps at the far rail and returns in another 20 ps.
let first_edge = 1e-9
let period = 3e-9
let clock_high = 1.5e-9
let edges = 22
let write_one = 11
let offset_first = -60e-12
let offset_step = 40e-12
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
tran 10p $&run_end
let rail = vdd_level*(time ge low_to)
let judged = (time ge low_from)*(time le low_to) + (time ge high_from)
let q_error_glitch = vecmax(abs(v(q) - rail)*judged)/vdd_level
destroy all

* the clock stopped low and then high for 100 us each with D opposite to Q, first with Q = 0 and then with Q = 1.
* D takes the value of Q across the rising edge that starts the high hold, which would otherwise write it, and turns
* opposite again 2 ns later, when the window has closed.
let hold_time = 100e-6
let write_zero = 1e-9
let low_start = write_zero + 2.5e-9
let rise_edge = low_start + hold_time + 1e-9
let high_start = rise_edge + 2e-9
let high_end = high_start + hold_time
let write_high = high_end + 1.5e-9
let second_low = write_high + 2.5e-9
let second_rise = second_low + hold_time + 1e-9
let second_high = second_rise + 2e-9
let run_end = second_high + hold_time
* both waves start low and rise on their first edge
let clock_edges = vector(7)
let clock_edges[0] = write_zero
let clock_edges[1] = write_zero + 1.5e-9
let clock_edges[2] = rise_edge
let clock_edges[3] = high_end
let clock_edges[4] = write_high
let clock_edges[5] = write_high + 1.5e-9
let clock_edges[6] = second_rise
let data_edges = vector(6)
let data_edges[0] = low_start
let data_edges[1] = rise_edge - 1e-9
let data_edges[2] = high_start
let data_edges[3] = second_low
let data_edges[4] = second_rise - 1e-9
let data_edges[5] = second_high
let clock_points = vector(2 + 4*length(clock_edges))*0
let data_points = vector(2 + 4*length(data_edges))*0
let k = 0
while k < length(clock_edges)
  let level = vdd_level*(k - 2*floor(k/2))
  let clock_points[2+4*k] = clock_edges[k] - ramp_length/2
  let clock_points[3+4*k] = level
  let clock_points[4+4*k] = clock_edges[k] + ramp_length/2
  let clock_points[5+4*k] = vdd_level - level
  if k < length(data_edges)
    let data_points[2+4*k] = data_edges[k] - ramp_length/2
    let data_points[3+4*k] = level
    let data_points[4+4*k] = data_edges[k] + ramp_length/2
    let data_points[5+4*k] = vdd_level - level
  end
  let k = k + 1
end
alter @vclk[pwl] = clock_points
alter @vd[pwl] = data_points
* a 50n largest step gave q_error_stopped within 0.1 % of a 1n step (extracted, ss), in 12 s instead of 280 s
tran 1n $&run_end 0 50n
let first_end = high_end + 1e-9
let rail = vdd_level*(time ge first_end)
let judged = (time ge (low_start - ramp_length/2))*(time le first_end) + (time ge (second_low - ramp_length/2))
let q_error_stopped = vecmax(abs(v(q) - rail)*judged)/vdd_level
destroy all

let q_error = q_error_pull
if q_error_glitch > q_error
  let q_error = q_error_glitch
end
if q_error_stopped > q_error
  let q_error = q_error_stopped
end
print q_error_pull q_error_glitch q_error_stopped q_error
.endc
.end
