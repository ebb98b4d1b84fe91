*ng_script
* without the line above, source would load this file as a circuit in place of the deck's
let grid_step = 5e-12
let grid_first = 400e-12
let settle_time = 2e-9
let track_count = length(rising)
let grid_settled = floor((grid_first - first_lead)/grid_step + 0.5)
let grid_last = floor((grid_first - last_lead)/grid_step + 0.5)
let clkq = vector(track_count)
let best_dq = vector(track_count)
let best_lead = vector(track_count)
let found = vector(track_count)*0
let result = vector(track_count)
let captured = vector(track_count)
let quiet = vector(track_count)*0
let probe = vector(track_count)*0 + grid_settled
let capture_last = vector(track_count)*0 + grid_settled
let miss_first = vector(track_count)*0 + grid_last + 1
let left = vector(track_count)
let right = vector(track_count)
let left_probe = vector(track_count)
let right_probe = vector(track_count)
let left_dq = vector(track_count)
let right_dq = vector(track_count)
let waiting = vector(track_count)
let polish_from = vector(track_count)
let polish_count = vector(track_count)
let golden = 0.618
let phase = 0

* settled run, latest arrival, golden section on a 5 ps grid, neighbours of the best
* a track that is done keeps D still, so that its edges add no time steps
while phase < 4
  let k = 0
  foreach name $tracks
    let lead = grid_first - grid_step*probe[k]
    let data_start = edge_time - lead - ramp_length/2
    let data_end = data_start + ramp_length
    let level_before = vdd_level*(1 - rising[k])
    let level_after = vdd_level*rising[k]
    if quiet[k] = 1
      let level_after = level_before
    end
    alter @vd_{$name}[pwl] = [ 0 $&level_before $&data_start $&level_before $&data_end $&level_after ]
    let k = k + 1
  end
  let latest = grid_first - grid_step*vecmax(probe*(quiet eq 0) + grid_settled*quiet)
  let run_end = edge_time + settle_time
  if latest < 0
    let run_end = edge_time - latest + settle_time
  end
  tran 20p $&run_end
  let before = length(time)*mean(time lt check_time)
  let k = 0
  foreach name $tracks
    let q_old = v(q_{$name})[before]
    let q_new = v(q_{$name})[length(time)-1]
    let written = 0
    if rising[k] = 1
      if q_old < low
        if q_new > high
          let written = 1
        end
      end
    else
      if q_old > high
        if q_new < low
          let written = 1
        end
      end
    end
    if quiet[k] = 1
      let written = 0
    end
    let captured[k] = written
    * a miss counts as a D-Q of 1 s
    let result[k] = 1
    if quiet[k] = 0
      if written = 1
        if probe[k] > capture_last[k]
          let capture_last[k] = probe[k]
        end
      else
        if probe[k] < miss_first[k]
          let miss_first[k] = probe[k]
        end
      end
    end
    if written = 1
      let lead = grid_first - grid_step*probe[k]
      meas tran q_time when v(q_{$name})=$&half cross=last
      let dq = q_time - (edge_time - lead)
      let result[k] = dq
      if phase = 0
        let clkq[k] = q_time - edge_time
      end
      if found[k] = 0
        let best_dq[k] = dq
        let best_lead[k] = lead
        let found[k] = 1
      end
      if dq < best_dq[k]
        let best_dq[k] = dq
        let best_lead[k] = lead
      end
    else
      if phase = 0
        echo "Error: $name kept its old Q although D settled long before the clock edge"
      end
    end
    let k = k + 1
  end
  destroy all

  * settled run done, then the latest arrival, which must miss
  if phase = 0
    let phase = 1
    let probe = vector(track_count)*0 + grid_last
  else
    if phase = 1
      if vecmax(captured) = 1
        echo "Error: a cell still captured at the latest data arrival of the search, so its least D-Q is not found"
      end
      let phase = 2
      let left = vector(track_count)*0
      let right = vector(track_count)*0 + grid_last
      let left_probe = right - floor(golden*(right - left) + 0.5)
      let right_probe = left + floor(golden*(right - left) + 0.5)
      let waiting = vector(track_count)*0 + 1
      let probe = left_probe
    else
      if phase = 2
        * waiting is 1 for the first left probe, 2 for a right probe and 3 for a later left probe
        let k = 0
        while k < track_count
          if waiting[k] > 0
            if waiting[k] = 2
              let right_dq[k] = result[k]
            else
              let left_dq[k] = result[k]
            end
            if waiting[k] = 1
              let waiting[k] = 2
            else
              if left_dq[k] > right_dq[k]
                let left[k] = left_probe[k]
                let left_probe[k] = right_probe[k]
                let left_dq[k] = right_dq[k]
                let right_probe[k] = left[k] + floor(golden*(right[k] - left[k]) + 0.5)
                if right_probe[k] <= left_probe[k]
                  let right_probe[k] = left_probe[k] + 1
                end
                let waiting[k] = 2
              else
                let right[k] = right_probe[k]
                let right_probe[k] = left_probe[k]
                let right_dq[k] = left_dq[k]
                let left_probe[k] = right[k] - floor(golden*(right[k] - left[k]) + 0.5)
                if left_probe[k] >= right_probe[k]
                  let left_probe[k] = right_probe[k] - 1
                end
                let waiting[k] = 3
              end
              if right[k] - left[k] <= 3
                let waiting[k] = 0
              end
            end
          end
          let k = k + 1
        end
        let quiet = waiting eq 0
        let probe = left_probe*(waiting ne 2) + right_probe*(waiting eq 2)
        if vecmax(waiting) = 0
          let phase = 3
          let polish_count = vector(track_count)*0
          let polish_from = floor((grid_first - best_lead)/grid_step + 0.5)
          let quiet = vector(track_count)*0
          let probe = polish_from - 1
        end
      else
        * a better neighbour becomes the best, and the search walks on past it
        let best_index = floor((grid_first - best_lead)/grid_step + 0.5)
        let k = 0
        while k < track_count
          if quiet[k] = 0
            if best_index[k] = polish_from[k]
              let polish_count[k] = polish_count[k] + 1
              let probe[k] = 2*polish_from[k] - probe[k]
            else
              let probe[k] = 2*best_index[k] - polish_from[k]
              let polish_from[k] = best_index[k]
              let polish_count[k] = 1
            end
          end
          let k = k + 1
        end
        let quiet = polish_count ge 2
        if vecmin(quiet) = 1
          let phase = 4
        end
      end
    end
  end
end
if vecmax(capture_last - miss_first) > 0
  echo "Error: a cell missed a data arrival earlier than one that it captured, so the search is undecided"
end
if vecmin(found) = 0
  echo "Error: a cell captured at no data arrival of the search"
end
