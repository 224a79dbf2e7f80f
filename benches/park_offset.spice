* Park offset from the channel inputs, every diode parked, the pair's blocks as schematics
.include ../cells/bias.spice
.include ../cells/core.spice
.include ../cells/mirror.spice
.include ../cells/replica.spice
.include ../cells/filter.spice
.include ../cells/park.spice
.include ../cells/select.spice
.include ../cells/sleep.spice
.include ../cells/pair.spice
.include photodiode.spice
vsupply supply 0 {vdd}
.include pair_fixture.spice

* parked is the total parked photocurrent, shared by the four diodes
.param diode_a=-1 diode_b=-1 parked=0
.param iph0={parked/4} iph1={parked/4} iph2={parked/4} iph3={parked/4}

.control
op
.include pair_opcheck.ctl
if biased
  * the input further from park
  let park_mv = (v(xdut.park) - v(xdut.pd_a))*1e3
  let park_b_mv = (v(xdut.park) - v(xdut.pd_b))*1e3
  if abs(park_b_mv) gt abs(park_mv)
    let park_mv = park_b_mv
  end
  print park_mv
end
.endc
.end
