* Park offset from each channel's input, with every diode parked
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
  let park_a_mv = (v(xdut.park) - v(xdut.pd_a))*1e3
  let park_b_mv = (v(xdut.park) - v(xdut.pd_b))*1e3
  print park_a_mv park_b_mv
end
.endc
.end
