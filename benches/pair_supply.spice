* Supply current of the pair with both channels at full scale, outputs included
.include ../cells/pair.spice
.include photodiode.spice
.param settle=2m
vsupply supply 0 pwl(0 0 10u {vdd})
.include pair_fixture.spice

* full scale is 100 nA in the high range and 300 nA in the low range; d2 and d3 are parked dark
.param iph0={100n + 200n*lowrange} iph1={100n + 200n*lowrange}

* The output is a DC level once the filters have charged, so the step is capped at 5 us.
.options method=gear
.tran 5u {settle + 50u} 0 5u
.include supply_current.spice
.meas tran iout_a_ua avg par('i(vhold_a)*1e6') from={settle} to={settle + 50u}
.meas tran iout_b_ua avg par('i(vhold_b)*1e6') from={settle} to={settle + 50u}
.meas tran iref_end_ua find par('(v(vdd) - v(xdut.xbias.sref))/34k*1e6') at={settle + 49u}
.end
