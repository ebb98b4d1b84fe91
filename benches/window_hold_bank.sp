hold of CSP3L_B4_X1 in a cycle without a write, at the lightest load
.param slew=96.6p cload=1f
.param ramp={slew/0.6}
.param store_edge=0.3n store_fall=1.8n timing_edge=3.6n
.param early_offset=-0.3n late_offset=3.3n settle=1.5n
.csparam vdd_level={vdd}
.csparam ramp_length={ramp}
.csparam edge_time={timing_edge}
.csparam early_end={early_offset}
.csparam late_end={late_offset}
.csparam run_end={timing_edge+late_offset+settle}

vdd vdd 0 {vdd}
* the first edge stores the value that D already has, and CLK then stays high past the end of the run,
* so that only the bank's own pulse closes the window of the timed edge
vclk clk 0 pwl(0 0 {store_edge-ramp/2} 0 {store_edge+ramp/2} {vdd} {store_fall-ramp/2} {vdd} {store_fall+ramp/2} 0
+ {timing_edge-ramp/2} 0 {timing_edge+ramp/2} {vdd})
* one source drives all four D of a bank, so that every bit moves in the same cycle as in a bus write,
* and a track's hold is the latest offset at which any of its four Q changes
vd_rise d_rise 0 pwl(0 0)
vd_fall d_fall 0 pwl(0 {vdd})
xrise q_rise_0 q_rise_1 q_rise_2 q_rise_3 clk d_rise d_rise d_rise d_rise vdd 0 CSP3L_B4_X1
xfall q_fall_0 q_fall_1 q_fall_2 q_fall_3 clk d_fall d_fall d_fall d_fall vdd 0 CSP3L_B4_X1
cload_rise_0 q_rise_0 0 {cload}
cload_rise_1 q_rise_1 0 {cload}
cload_rise_2 q_rise_2 0 {cload}
cload_rise_3 q_rise_3 0 {cload}
cload_fall_0 q_fall_0 0 {cload}
cload_fall_1 q_fall_1 0 {cload}
cload_fall_2 q_fall_2 0 {cload}
cload_fall_3 q_fall_3 0 {cload}

.control
* a Q counts as changed once it leaves the band of 10 % of VDD around the rail that it holds, at any time from 0.5 ns
* before the timed edge to the end, as the characteriser judges a hold. A runt that returns is a change.
set tracks = ( rise fall )
set bits = ( 0 1 2 3 )
compose rising values 1 0
let band = 0.1*vdd_level
let check_time = edge_time - 0.5e-9
* eleven halvings of the 3.6 ns bracket leave 1.76 ps
let halvings = 11
let runs = 2 + halvings
let offset = vector(2)*0
let early = vector(2)*0 + early_end
let late = vector(2)*0 + late_end
let changed = vector(2)*0
let changed_early = vector(2)*0
let changed_late = vector(2)*0
let stored = vector(2)*0
let decided = 1
let trial = 0
* bracket ends, then halvings
while trial < runs
  if trial = 0
    let offset = early
  end
  if trial = 1
    let offset = late
  end
  if trial > 1
    let offset = (early + late)/2
  end
  let k = 0
  foreach name $tracks
    let held = vdd_level*(1 - rising[k])
    let moved = vdd_level*rising[k]
    let data_start = edge_time + offset[k] - ramp_length/2
    let data_end = data_start + ramp_length
    alter @vd_{$name}[pwl] = [ 0 $&held $&data_start $&held $&data_end $&moved ]
    let k = k + 1
  end
  tran 10p $&run_end
  let before = length(time)*mean(time lt check_time)
  * judge each track by its four bits
  let k = 0
  foreach name $tracks
    let held = vdd_level*(1 - rising[k])
    let kept_bits = 0
    let moved_bits = 0
    foreach bit $bits
      let kept_bits = kept_bits + (abs(v(q_{$name}_{$bit})[before] - held) lt band)
      let moved_bits = moved_bits + (vecmax(abs(v(q_{$name}_{$bit}) - held)*(time ge check_time)) ge band)
    end
    let stored[k] = kept_bits eq 4
    let changed[k] = moved_bits gt 0
    let k = k + 1
  end
  destroy all

  if vecmin(stored) = 0
    echo "Error: a Q did not hold the value of the first clock edge before the timed edge"
    let decided = 0
    let trial = runs
  end
  if trial = 0
    let changed_early = changed
  end
  * both ends must disagree before any halving
  if trial = 1
    let changed_late = changed
    if vecmin(changed_early) = 0
      echo "Error: D changing at the early end of the bracket left every Q of a bank unchanged, so the hold is not found"
      let decided = 0
    end
    if vecmax(changed_late) = 1
      echo "Error: D changing at the late end of the bracket still changed a Q, so the hold is not found"
      let decided = 0
    end
    if decided = 0
      let trial = runs
    end
  end
  if trial > 1
    if trial < runs
      let early = early + (offset - early)*changed
      let late = late + (offset - late)*(1 - changed)
    end
  end
  let trial = trial + 1
end

* the late end of each bracket, the earliest change of D found to leave every Q alone, so the figure never
* understates the hold
if decided = 1
  let hold_rise = late[0]*1e9
  let hold_fall = late[1]*1e9
  let hold = vecmax(late)*1e9
  print hold_rise hold_fall hold
end
.endc
.end
