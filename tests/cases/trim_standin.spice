* Stand-in channel for the trim search, its gain set by the code node
* The gain is top + rise*code + bend*(code - centre)^2. At zero light the output is idle
* per code step, and the reference is there for the standing bench's Iref probe.
.param vdd=1.8 code=16 lowrange=0 vout=0.3
.param top=120 rise=-1.5 bend=0 centre=15.5 idle=0

.subckt bias vdd
isref sref 0 2.2u
rref vdd sref 34k
.ends bias

.subckt photoamp vdd
xbias vdd bias
.ends photoamp

vsupply vdd 0 {vdd}
xdut vdd photoamp
iforce vdd pd dc 50n ac 1
vpd pd 0 dc 0
vcode code 0 {code}
bout 0 iout i=({top} + {rise}*v(code) + {bend}*(v(code)-{centre})*(v(code)-{centre}))*i(vpd) + {idle}*v(code)
vhold iout 0 dc {vout}
