* Sine current into a resistor, written by wrdata at ngspice's own uneven time points
.param amplitude=1m
.param frequency=5k
i1 0 a sin(0 {amplitude} {frequency})
r1 a 0 1k

.control
tran 0.5u 10m
wrdata sine.txt v(a)
.endc
.end
