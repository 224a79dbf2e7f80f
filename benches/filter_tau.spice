Time constant of one channel's nbias filter, from its -3 dB frequency
.include ../cells/bias.spice
.include ../cells/filter.spice
vsupply vdd 0 {vdd}
xbias vdd 0 nbias pcasc pfc pg bias

* ng held where the reference's own ng sits, as the replica holds ng_copy, with the
* small signal on top; the gate capacitance of the filter depends on that level
eng ngdc 0 xbias.ng 0 1
vsignal ng ngdc dc 0 ac 1
xfilter 0 ng filt filter

.control
op
let ng_v = v(ng)
print ng_v
ac dec 100 10 100k
let gain = abs(v(filt))
let corner_gain = gain[0]/sqrt(2)
meas ac f3db when gain=corner_gain fall=1
let tau_us = 1e6/(2*pi*f3db)
print tau_us
.endc

.end
