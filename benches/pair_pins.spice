* Pair pins: range and trim of each channel through 10 kOhm, switch gates through 1 kOhm
* Each trim code is a node voltage, decoded as in pins.spice. B's code source sits on A's
* code node, so that a sweep of vcode_a steps both codes and the search sets B's own code
* through the difference of the two.
vcode_a code_a 0 {code_a}
vcode_b code_b code_a {code_b - code_a}
vlo_a lo_a_drive 0 {vdd*lowrange}
rlo_a lo_a_drive lo_a 10k
vlo_b lo_b_drive 0 {vdd*lowrange}
rlo_b lo_b_drive lo_b 10k

btrim_a4 trim_a4_drive 0 v={vdd}*(floor((v(code_a)+0.5)/16)-2*floor((v(code_a)+0.5)/32))
btrim_a3 trim_a3_drive 0 v={vdd}*(floor((v(code_a)+0.5)/8)-2*floor((v(code_a)+0.5)/16))
btrim_a2 trim_a2_drive 0 v={vdd}*(floor((v(code_a)+0.5)/4)-2*floor((v(code_a)+0.5)/8))
btrim_a1 trim_a1_drive 0 v={vdd}*(floor((v(code_a)+0.5)/2)-2*floor((v(code_a)+0.5)/4))
btrim_a0 trim_a0_drive 0 v={vdd}*(floor(v(code_a)+0.5)-2*floor((v(code_a)+0.5)/2))
rtrim_a4 trim_a4_drive trim_a4 10k
rtrim_a3 trim_a3_drive trim_a3 10k
rtrim_a2 trim_a2_drive trim_a2 10k
rtrim_a1 trim_a1_drive trim_a1 10k
rtrim_a0 trim_a0_drive trim_a0 10k

btrim_b4 trim_b4_drive 0 v={vdd}*(floor((v(code_b)+0.5)/16)-2*floor((v(code_b)+0.5)/32))
btrim_b3 trim_b3_drive 0 v={vdd}*(floor((v(code_b)+0.5)/8)-2*floor((v(code_b)+0.5)/16))
btrim_b2 trim_b2_drive 0 v={vdd}*(floor((v(code_b)+0.5)/4)-2*floor((v(code_b)+0.5)/8))
btrim_b1 trim_b1_drive 0 v={vdd}*(floor((v(code_b)+0.5)/2)-2*floor((v(code_b)+0.5)/4))
btrim_b0 trim_b0_drive 0 v={vdd}*(floor(v(code_b)+0.5)-2*floor((v(code_b)+0.5)/2))
rtrim_b4 trim_b4_drive trim_b4 10k
rtrim_b3 trim_b3_drive trim_b3 10k
rtrim_b2 trim_b2_drive trim_b2 10k
rtrim_b1 trim_b1_drive trim_b1 10k
rtrim_b0 trim_b0_drive trim_b0 10k

* switch gates, active low, decoded from diode_a and diode_b as the register decodes them:
* diode k goes to A when A names it, to B when B names it and A does not, and to park
* otherwise. 1 kOhm stands for the drive of the flip-flop that holds each gate.
va0 a0_drive 0 {diode_a == 0 ? 0 : vdd}
vb0 b0_drive 0 {diode_b == 0 && diode_a != 0 ? 0 : vdd}
vp0 p0_drive 0 {diode_a == 0 || diode_b == 0 ? vdd : 0}
va1 a1_drive 0 {diode_a == 1 ? 0 : vdd}
vb1 b1_drive 0 {diode_b == 1 && diode_a != 1 ? 0 : vdd}
vp1 p1_drive 0 {diode_a == 1 || diode_b == 1 ? vdd : 0}
va2 a2_drive 0 {diode_a == 2 ? 0 : vdd}
vb2 b2_drive 0 {diode_b == 2 && diode_a != 2 ? 0 : vdd}
vp2 p2_drive 0 {diode_a == 2 || diode_b == 2 ? vdd : 0}
va3 a3_drive 0 {diode_a == 3 ? 0 : vdd}
vb3 b3_drive 0 {diode_b == 3 && diode_a != 3 ? 0 : vdd}
vp3 p3_drive 0 {diode_a == 3 || diode_b == 3 ? vdd : 0}
ra0 a0_drive a0_n 1k
rb0 b0_drive b0_n 1k
rp0 p0_drive p0_n 1k
ra1 a1_drive a1_n 1k
rb1 b1_drive b1_n 1k
rp1 p1_drive p1_n 1k
ra2 a2_drive a2_n 1k
rb2 b2_drive b2_n 1k
rp2 p2_drive p2_n 1k
ra3 a3_drive a3_n 1k
rb3 b3_drive b3_n 1k
rp3 p3_drive p3_n 1k

* sleep pins, high for a channel asleep, through 1 kOhm like the gates
vsleep_a sleep_a_drive 0 {sleep_a * vdd}
vsleep_b sleep_b_drive 0 {sleep_b * vdd}
rsleep_a sleep_a_drive sleep_a 1k
rsleep_b sleep_b_drive sleep_b 1k
