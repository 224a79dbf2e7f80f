* Excursion of each channel's output while the other channel sleeps and wakes
.include ../cells/pair.spice
.include photodiode.spice
vsupply supply 0 {vdd}
.include pair_fixture.spice

* A on d0 and B on d1, each lit at 50 nA in either range; d2 and d3 dark and parked
.param iph0=50n iph1=50n iph2=0 iph3=0
.csparam level={vdd}

* A sleeps at 10 us and wakes at 310 us, then B sleeps at 610 us and wakes at 910 us. Each
* edge moves the sleep pin and parks or returns the channel's diode at once, with 2 ns edges,
* as the register's flip-flops would. The awake channel's excursion is its largest distance
* from its level just before its neighbour's first edge. The excursion follows the filters
* over tens of microseconds, so the step is capped at 1 us.
.control
op
let awake_a = 1
let awake_b = 1
.include pair_sleepcheck.ctl
if biased
  alter @vsleep_a[pwl] = [ 0 0 10u 0 10.002u $&level 310u $&level 310.002u 0 ]
  alter @va0[pwl] = [ 0 0 10u 0 10.002u $&level 310u $&level 310.002u 0 ]
  alter @vp0[pwl] = [ 0 $&level 10u $&level 10.002u 0 310u 0 310.002u $&level ]
  alter @vsleep_b[pwl] = [ 0 0 610u 0 610.002u $&level 910u $&level 910.002u 0 ]
  alter @vb1[pwl] = [ 0 0 610u 0 610.002u $&level 910u $&level 910.002u 0 ]
  alter @vp1[pwl] = [ 0 $&level 610u $&level 610.002u 0 910u 0 910.002u $&level ]
  option method=gear
  tran 1u 1210u 0 1u
  let iout_a_ua = i(vhold_a)*1e6
  let iout_b_ua = i(vhold_b)*1e6
  meas tran level_b_ua find iout_b_ua at=10u
  meas tran level_a_ua find iout_a_ua at=610u
  let distance_b = abs(iout_b_ua - level_b_ua)
  let distance_a = abs(iout_a_ua - level_a_ua)
  meas tran other_b_ua max distance_b from=10u to=610u
  meas tran other_a_ua max distance_a from=610u to=1210u
end
.endc
.end
