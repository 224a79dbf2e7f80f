* output spike and settling after a range change
* Reads the vector out (A) of the transient just run and the scalars edge_up and edge_down
* (s), the times at which lo rises and falls. The settled levels are averages over the last
* 20 us before each edge and before the end of the run.
let run_end = time[length(time) - 1]
let window = 20e-6
let missing = 1e30

* settled levels
* Each starts at a sentinel, since a failed meas would keep an old value.
let hi_from = edge_up - window
let lo_from = edge_down - window
let end_from = run_end - window
let level_hi = missing
let level_lo = missing
let level_end = missing
meas tran level_hi avg out from=$&hi_from to=$&edge_up
meas tran level_lo avg out from=$&lo_from to=$&edge_down
meas tran level_end avg out from=$&end_from to=$&run_end
let measured = (level_hi lt missing) and (level_lo lt missing) and (level_end lt missing)
let ordered = (hi_from gt time[0]) and (edge_down - edge_up gt 2*window)
let ordered = ordered and (run_end - edge_down gt 2*window)

if measured and ordered
  * excursion beyond the band between the levels before and after each edge
  let after_up = (time gt edge_up) and (time le edge_down)
  let after_down = time gt edge_down
  let top_up = level_hi
  let bottom_up = level_lo
  if level_lo gt level_hi
    let top_up = level_lo
    let bottom_up = level_hi
  end
  let top_down = level_lo
  let bottom_down = level_end
  if level_end gt level_lo
    let top_down = level_end
    let bottom_down = level_lo
  end
  let spike_up = vecmax(after_up*(out - top_up))
  let under_up = vecmax(after_up*(bottom_up - out))
  if under_up gt spike_up
    let spike_up = under_up
  end
  let spike_down = vecmax(after_down*(out - top_down))
  let under_down = vecmax(after_down*(bottom_down - out))
  if under_down gt spike_down
    let spike_down = under_down
  end
  let spike_up_ua = spike_up*1e6
  let spike_down_ua = spike_down*1e6

  * last sample outside 1 % of the new level, from the edge
  let outside_up = after_up*(abs(out - level_lo) gt 0.01*abs(level_lo))
  let outside_down = after_down*(abs(out - level_end) gt 0.01*abs(level_end))
  let settle_up = vecmax(outside_up*(time - edge_up))
  let settle_down = vecmax(outside_down*(time - edge_down))
  let settle_up_us = settle_up*1e6
  let settle_down_us = settle_down*1e6

  let level_hi_ua = level_hi*1e6
  let level_lo_ua = level_lo*1e6
  let step_ua = level_hi_ua - level_lo_ua
  print spike_up_ua spike_down_ua settle_up_us settle_down_us level_hi_ua level_lo_ua step_ua
else
  echo "range change: a level was not measured or the edges do not fit the run, no figure printed"
end
