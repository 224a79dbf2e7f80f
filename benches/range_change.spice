* Range change at 50 nA DC: output spike and settling after lo rises and after it falls
.include ../cells/photoamp.spice
.include photodiode.spice
* 2 ms for the nbias filter, then 200 us in each range
.param settle=2m hold=200u
vsupply vdd 0 pwl(0 0 10u {vdd})
.include channel.spice
.param iph=50n

* edge times and the pulse's top for the control block
.csparam lo_top={vdd}
.csparam edge_up={settle}
.csparam edge_down={settle + hold}
.csparam run_end={settle + 2*hold}

* Gear integration, since the trapezoidal rule rings at the step size on the output
.options method=gear
.control
* The fixture's lo source becomes a pulse with 5 ns edges here, so the other benches
* keep their static range.
let width = edge_down - edge_up - 5e-9
alter @vlo[pulse] = [ 0 $&lo_top $&edge_up 5e-9 5e-9 $&width 1 ]
tran 0.2u $&run_end 1.8m 0.2u
let out = i(vhold)
.include range_change.ctl
.endc
.end
