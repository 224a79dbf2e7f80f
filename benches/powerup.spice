* Output settling after power-up at 50 nA, mid-scale code, for the datasheet
.include ../cells/photoamp.spice
.include photodiode.spice
vsupply vdd 0 pwl(0 0 10u {vdd})
.include channel.spice
.param iph=50n iac=0

* 4 ms is about seventeen time constants of the nbias filter
.options method=gear
.control
tran 1u 4m 0 2u
let out = i(vhold)
.include powerup_settle.ctl
.endc
.end
