*ng_script
* without the line above, source would load this file as a circuit in place of the deck's
let clock = v({$clock_node})
let chain = v({$chain_node})
let samples = length(time)
let start = time[0,samples-2]
let step_length = time[1,samples-1] - start
let clock_before = clock[0,samples-2]
let clock_after = clock[1,samples-1]
let chain_before = chain[0,samples-2]
let chain_after = chain[1,samples-1]
let clock_rises = (clock_before le half)*(clock_after gt half)
let clock_falls = (clock_before gt half)*(clock_after le half)
let chain_falls = (chain_before gt half)*(chain_after le half)

* 50 % crossings within each time step, read only where a crossing is flagged
let clock_slope = clock_after - clock_before
let chain_slope = chain_after - chain_before
let clock_cross = start + step_length*(half - clock_before)/(clock_slope + (clock_slope eq 0))
let chain_cross = start + step_length*(half - chain_before)/(chain_slope + (chain_slope eq 0))

* one CLK high phase in each cycle of the window
let late = 0
let open = 0
let unsettled = 0
let uncounted = 0
let cycle = 0
while cycle < cycles
  let cycle_start = window_from + clock_first + cycle*period_length
  let in_cycle = (start ge cycle_start)*(start lt cycle_start + period_length)
  let rises = mean(clock_rises*in_cycle)*(samples-1)
  let falls = mean(clock_falls*in_cycle)*(samples-1)
  if (abs(rises - 1) lt 0.5)*(abs(falls - 1) lt 0.5) = 0
    let uncounted = uncounted + 1
  else
    let rise_time = mean(clock_rises*in_cycle*clock_cross)*(samples-1)
    let fall_time = mean(clock_falls*in_cycle*clock_cross)*(samples-1)
    let rise_step = mean(clock_rises*in_cycle*start)*(samples-1)
    let fall_step = mean(clock_falls*in_cycle*start)*(samples-1)
    let in_high = (start ge rise_step)*(start lt fall_step)
    let clock_high = fall_time - rise_time
    if mean(chain_falls*in_high)*(samples-1) > 0.5
      * the last fall, so that a glitch does not close the window early
      let window = vecmax(chain_falls*in_high*chain_cross) - rise_time
      if 2*window > clock_high
        if late = 0
          let late_cycle = cycle
          let late_window = window
          let late_high = clock_high
        end
        let late = late + 1
      end
    else
      if open = 0
        let open_cycle = cycle
      end
      let open = open + 1
    end
    let chain_left = mean(clock_falls*in_cycle*chain_before)*(samples-1)
    if chain_left > low
      if unsettled = 0
        let unsettled_cycle = cycle
        let unsettled_level = chain_left/vdd_level
      end
      let unsettled = unsettled + 1
    end
  end
  let cycle = cycle + 1
end

if uncounted > 0
  echo "Error: $clock_node did not rise and fall once in $&uncounted of $&cycles cycles of data pattern $&pattern, so $chain_node is not judged there"
end
if open > 0
  echo "Error: $chain_node did not fall while CLK was high in $&open of $&cycles cycles of data pattern $&pattern, first in cycle $&open_cycle"
end
if late > 0
  echo "Error: $chain_node fell later than half the CLK high time in $&late of $&cycles cycles of data pattern $&pattern, first in cycle $&late_cycle, $&late_window s after CLK rose with CLK high for $&late_high s"
end
if unsettled > 0
  echo "Error: $chain_node was not within 10 % of VSS when CLK fell in $&unsettled of $&cycles cycles of data pattern $&pattern, first in cycle $&unsettled_cycle at $&unsettled_level of VDD"
end
