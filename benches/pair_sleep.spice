* Supply, outputs and each channel's own current of the pair with both channels asleep
.include photodiode.spice

* the pair as cells/pair.spice, with each channel's sleep cell, core and mirror on a supply
* branch of its own, since the pair's supply does not split by channel
.subckt pair_split vdd vss d0 d1 d2 d3 iout_a iout_b lo_a lo_b
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n p0_n p1_n p2_n p3_n sleep_a sleep_b vdd_a vdd_b
xbias vdd vss nbias pcasc pfc pg bias
xpark vdd vss park nbias park
xreplica vdd vss pg ng_copy replica
xfilter_a vss ng_copy filt_a filter
xfilter_b vss ng_copy filt_b filter
xselect vdd vss d0 d1 d2 d3 pd_a pd_b park a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n
+ p0_n p1_n p2_n p3_n select
xsleep_a vdd_a vss sleep_a pg ng_copy filt_a nbias_a pd_a g1_a park xf_a x_a sleep
xcore_a vdd_a vss pd_a g1_a lo_a trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 nbias_a pfc xf_a x_a icopy_a core
xmirror_a vdd_a vss icopy_a pcasc iout_a mirror
xsleep_b vdd_b vss sleep_b pg ng_copy filt_b nbias_b pd_b g1_b park xf_b x_b sleep
xcore_b vdd_b vss pd_b g1_b lo_b trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 nbias_b pfc xf_b x_b icopy_b core
xmirror_b vdd_b vss icopy_b pcasc iout_b mirror
.ends pair_split

* both asleep, every diode dark and parked
.param iph0=0 iph1=0 iph2=0 iph3=0 cpd=70p lowrange=0 code_a=16 code_b=16 vout=0.3
.param diode_a=-1 diode_b=-1 rail=1m sleep_a=1 sleep_b=1
vsupply supply 0 {vdd}
rvdd supply vdd {rail}
rvss vss 0 {rail}
vbranch_a vdd vdd_a 0
vbranch_b vdd vdd_b 0
xdut vdd vss d0 d1 d2 d3 iout_a iout_b lo_a lo_b
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n p0_n p1_n p2_n p3_n sleep_a sleep_b vdd_a vdd_b pair_split
xpd0 vdd d0 photodiode iph={iph0} cpd={cpd}
xpd1 vdd d1 photodiode iph={iph1} cpd={cpd}
xpd2 vdd d2 photodiode iph={iph2} cpd={cpd}
xpd3 vdd d3 photodiode iph={iph3} cpd={cpd}
vhold_a iout_a 0 {vout}
vhold_b iout_b 0 {vout}
.include pair_pins.spice

* The outputs are printed as magnitudes, since a sleeping mirror's leakage may flow either way.
.control
op
let awake_a = 0
let awake_b = 0
.include pair_sleepcheck.ctl
if biased
  let idd_ua = -i(vsupply)*1e6
  let iout_a_na = abs(i(vhold_a))*1e9
  let iout_b_na = abs(i(vhold_b))*1e9
  let own_a_na = i(vbranch_a)*1e9
  let own_b_na = i(vbranch_b)*1e9
  print idd_ua iout_a_na iout_b_na own_a_na own_b_na
end
.endc
.end
