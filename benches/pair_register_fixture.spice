* Pair fixture with the diode-select register: the register runs under d_cosim (Icarus)
* and sets the switch gates, ranges and trim codes. d0 and d1 carry 100 nA so that a
* wrong route shows at an output, d2 carries 50 nA with a 10 kHz signal, d3 is dark.
.param iph0=100n iph1=100n iph2=50n iph3=0 sig2=10n cpd=70p vout=0.3
xdut vdd vss d0 d1 d2 d3 iout_a iout_b lo_a lo_b
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n p0_n p1_n p2_n p3_n sleep_a sleep_b pair
xpd0 vdd d0 photodiode iph={iph0} cpd={cpd}
xpd1 vdd d1 photodiode iph={iph1} cpd={cpd}
xpd2 vdd d2 photodiode iph={iph2} cpd={cpd} isig={sig2}
xpd3 vdd d3 photodiode iph={iph3} cpd={cpd}
vhold_a iout_a 0 {vout}
vhold_b iout_b 0 {vout}
rvdd supply vdd 1m
rvss vss 0 1m

.include register_fixture.spice
