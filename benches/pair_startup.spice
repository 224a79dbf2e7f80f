Start-up of the pair's reference from a supply ramp, with three nbias filters on ng
.include ../cells/pair.spice
.include photodiode.spice

vsupply supply 0 pwl(0 0 10u {vdd})
.include pair_fixture.spice
.param iph0=0 iph1=0

* 2 ms covers about eight time constants of the filters
.control
tran 0.1u 2m 0 1u
let iref = (v(vdd) - v(xdut.xbias.sref))/34k
.include startup_time.ctl
print iref_end_ua time_us
.endc
.end
