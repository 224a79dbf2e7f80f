* Output current with a known settling, for the power-up measurement
.param final=10u
.param tau=200u
.param span=2m
.param sign=1
.csparam stop={span}
* exponential approach to the final level, 20 % away at the start
bx x 0 v = {final*1k}*(1 - {sign}*0.2*exp(-time/{tau}))
rx x 0 1k
.control
tran 2u $&stop 0 2u
let out = v(x)/1k
.include ../../benches/powerup_settle.ctl
.endc
.end
