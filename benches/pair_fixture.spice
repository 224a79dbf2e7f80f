* Pair fixture: the pair with four photodiodes, held outputs and driven pins
* diode_a and diode_b name the diode that each channel takes (-1 for none), as the register
* would set them. The benches supply the node supply through vsupply; rail is the
* resistance of each shared rail, 1 mOhm unless a bench says otherwise.
.param iph0=50n iph1=50n iph2=0 iph3=0 iac0=0 iac1=0 iac2=0 iac3=0 cpd=70p isig=0 shot=0
.param lowrange=0 code_a=16 code_b=16 vout=0.3 diode_a=0 diode_b=1 rail=1m sleep_a=0 sleep_b=0
xdut vdd vss d0 d1 d2 d3 iout_a iout_b lo_a lo_b
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n p0_n p1_n p2_n p3_n sleep_a sleep_b pair
xpd0 vdd d0 photodiode iph={iph0} cpd={cpd} iac={iac0} isig={isig} shot={shot}
xpd1 vdd d1 photodiode iph={iph1} cpd={cpd} iac={iac1} isig={isig} shot={shot}
xpd2 vdd d2 photodiode iph={iph2} cpd={cpd} iac={iac2} isig={isig} shot={shot}
xpd3 vdd d3 photodiode iph={iph3} cpd={cpd} iac={iac3} isig={isig} shot={shot}
vhold_a iout_a 0 {vout}
vhold_b iout_b 0 {vout}
rvdd supply vdd {rail}
rvss vss 0 {rail}
.include pair_pins.spice
