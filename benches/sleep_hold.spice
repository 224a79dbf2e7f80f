Bypass hold of the sleep cell after the sleep pin falls
.include ../cells/bias.spice
.include ../cells/park.spice
.include ../cells/sleep.spice
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pcasc pfc pg bias

* sleep falls at 10 us through the register's output
vsleep sleep_in 0 pwl(0 {vdd} 10u {vdd} 10.002u 0)
rsleep sleep_in sleep 1k

* ng_copy where the reference's ng sits, as the replica holds it, park from its own cell,
* and the rest of the channel as capacitances: the filter, the core's gate load on nbias,
* the photodiode and M1's gate
eng ng_copy 0 xbias.ng 0 1
xpark vdd 0 park nbias park
cfilt filt 0 59p
cnbias nbias_core 0 10p
cpd pd 0 4p
cg1 g1 0 4p
cx x 0 0.1p
xsleep vdd 0 sleep pg ng_copy filt nbias_core pd g1 park xf x sleep

* 370 us holds 1.5 times the longest hold, 241 us at ss_cold
.control
tran 0.1u 370u 0 0.5u
let half = v(vdd)[0]/2
meas tran t_open when v(xsleep.hold_n)=$&half rise=1 td=10u
let hold_us = (t_open - 10u)*1e6
print hold_us
.endc

.end
