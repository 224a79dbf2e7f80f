* DC linearity over full-scale photocurrent, both ranges, mid-scale code
.include ../cells/photoamp.spice
.include photodiode.spice
vsupply vdd 0 {vdd}
.include channel.spice

* The light source is swept inside the photodiode, and the scale of the sweep is quoted
* because its name (i-sweep) holds a minus sign.
.control
op
.include opcheck.ctl
if biased
  dc i.xpd.ilight 0 100n 1n
  let light = "i-sweep"
  let out = i(vhold)
  .include linearity_fit.ctl
  if fitted
    let slope_hi = slope
    let nonlin_hi_pct = nonlin_pct
    print slope_hi nonlin_hi_pct
  end
end

alterparam lowrange=1
reset
op
.include opcheck.ctl
if biased
  dc i.xpd.ilight 0 300n 3n
  let light = "i-sweep"
  let out = i(vhold)
  .include linearity_fit.ctl
  if fitted
    let slope_lo = slope
    let nonlin_lo_pct = nonlin_pct
    print slope_lo nonlin_lo_pct
  end
end
.endc
.end
