* Output vector shorter than the sweep, for the straight-line fit
vin x 0 dc 0
rx x 0 1k

.control
dc vin 0 100n 5n
let light = v(x)
let full = 100*light
let out = full[0,4]
.include ../../benches/linearity_fit.ctl
if fitted
  print slope nonlin_pct
end
.endc
.end
