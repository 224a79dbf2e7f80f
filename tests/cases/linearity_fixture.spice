* Output with a known slope and bow at either end, for the straight-line fit
.param slope=100
.param rise=0
.param fall=0
.param start=0
.param stop=100n
.param step=5n
.csparam gain={slope}
.csparam bow_end={rise}
.csparam bow_start={fall}
.csparam sweep_start={start}
.csparam sweep_stop={stop}
.csparam sweep_step={step}
vin x 0 dc 0
rx x 0 1k

* The output is computed in the control section rather than by a behavioural source,
* because the solver would stop short of converging on microvolt levels.
.control
dc vin $&sweep_start $&sweep_stop $&sweep_step
let light = v(x)
let ratio = light/100n
let out = gain*light + bow_end*ratio*ratio*ratio + bow_start*(1 - ratio)*(1 - ratio)*(1 - ratio)
.include ../../benches/linearity_fit.ctl
if fitted
  print slope nonlin_pct
end
.endc
.end
