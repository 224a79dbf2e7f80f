* Doppler-like record through an RC low-pass, input sensed in series
.param rvalue=1k
.include record.spice
vinput light a dc 0
r1 a 0 {rvalue}
c1 a 0 7.9577n

.control
tran 2.5u 10m 0 2.5u
wrdata rc.txt i(vinput) v(a)
.endc
.end
