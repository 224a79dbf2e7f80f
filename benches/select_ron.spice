* Select alone: on-resistance of d0's switches to each channel at 100 nA
.include ../cells/select.spice
vsupply vdd 0 {vdd}
xselect vdd 0 d0 d1 d2 d3 pd_a pd_b park a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n p0_n p1_n p2_n p3_n select

* every diode held at 0.9 V, at or below the channel inputs' level at every corner, where
* the gates have the least drive
vd0 d0 0 0.9
vd1 d1 0 0.9
vd2 d2 0 0.9
vd3 d3 0 0.9
vpark park 0 0.9

* d0 to both channels, everything else off
va0 a0_n 0 0
vb0 b0_n 0 0
va1 a1_n 0 {vdd}
va2 a2_n 0 {vdd}
va3 a3_n 0 {vdd}
vb1 b1_n 0 {vdd}
vb2 b2_n 0 {vdd}
vb3 b3_n 0 {vdd}
vp0 p0_n 0 {vdd}
vp1 p1_n 0 {vdd}
vp2 p2_n 0 {vdd}
vp3 p3_n 0 {vdd}

* photocurrent drawn out of each channel node, as the channel input takes it
ia pd_a 0 100n
ib pd_b 0 100n

.control
op
let ron_ohm = (v(d0) - v(pd_a))/100n
let ron_b_ohm = (v(d0) - v(pd_b))/100n
print ron_ohm ron_b_ohm
.endc
.end
