* output settling after power-up
* Reads the vector out (A) of a transient whose supply ramp starts at time 0. The final
* level is the average over the last 50 us of the run, and the settling time is the last
* sample more than 1 % away from it.
let run_end = time[length(time) - 1]
let final_from = run_end - 50e-6
let level_final = 1e30
meas tran level_final avg out from=$&final_from to=$&run_end

if (level_final lt 1e30) and (final_from gt time[0]) and (abs(level_final) gt 1e-9)
  let outside = abs(out - level_final) gt 0.01*abs(level_final)
  let settle_us = vecmax(outside*time)*1e6
  let final_ua = level_final*1e6
  print settle_us final_ua
else
  echo "power-up: no final level, no figure printed"
end
