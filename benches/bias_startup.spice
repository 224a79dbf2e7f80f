Start-up of the bias reference alone from a supply ramp
.include ../cells/bias.spice

* supply ramp
vdd vdd 0 pwl(0 0 10u {vdd})

xbias vdd 0 nbias pcasc pfc pg bias

* gate loads that the channel puts on the lines, from the core and mirror schematics at
* about 8 fF per um2 of gate
* nbias: the TIA load (160/8) and the follower sink (8/8), 1344 um2
* pcasc: the mirror's two cascodes (16/1 and 96/1), 112 um2
* pfc: M2's cascode (16/1) and the three ramp sources (0.42/4), 21 um2
cnbias nbias 0 10p
cpcasc pcasc 0 1p
cpfc pfc 0 0.2p

* 2 ms covers about eight time constants of the nbias filter
.control
tran 0.1u 2m 0 0.5u
let iref = (v(vdd) - v(xbias.sref))/34k
.include startup_time.ctl
print iref_end_ua time_us
.endc

.end
