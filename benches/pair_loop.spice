* Transimpedance loop gain and phase margin of each channel of the pair, through its switch
.include photodiode.spice

* pair with each channel's loop opened between its sleep cell's gate switch and M1's gate
.subckt pair_tia_probe vdd vss d0 d1 d2 d3 iout_a iout_b lo_a lo_b
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n p0_n p1_n p2_n p3_n sleep_a sleep_b gs_a g1_a gs_b g1_b
xbias vdd vss nbias pcasc pfc pg bias
xpark vdd vss park nbias park
xreplica vdd vss pg ng_copy replica
xfilter_a vss ng_copy filt_a filter
xfilter_b vss ng_copy filt_b filter
xselect vdd vss d0 d1 d2 d3 pd_a pd_b park a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n
+ p0_n p1_n p2_n p3_n select
xsleep_a vdd vss sleep_a pg ng_copy filt_a nbias_a pd_a gs_a park xf_a x_a sleep
xcore_a vdd vss pd_a g1_a lo_a trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 nbias_a pfc xf_a x_a icopy_a core
xmirror_a vdd vss icopy_a pcasc iout_a mirror
xsleep_b vdd vss sleep_b pg ng_copy filt_b nbias_b pd_b gs_b park xf_b x_b sleep
xcore_b vdd vss pd_b g1_b lo_b trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 nbias_b pfc xf_b x_b icopy_b core
xmirror_b vdd vss icopy_b pcasc iout_b mirror
.ends pair_tia_probe

.param iph0=50n iph1=50n iph2=0 iph3=0 cpd=70p lowrange=0 code_a=16 code_b=16 vout=0.3
.param diode_a=0 diode_b=1 rail=1m sleep_a=0 sleep_b=0
vsupply supply 0 {vdd}
rvdd supply vdd {rail}
rvss vss 0 {rail}
xdut vdd vss d0 d1 d2 d3 iout_a iout_b lo_a lo_b
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n p0_n p1_n p2_n p3_n sleep_a sleep_b ra fa rb fb pair_tia_probe
xpd0 vdd d0 photodiode iph={iph0} cpd={cpd}
xpd1 vdd d1 photodiode iph={iph1} cpd={cpd}
xpd2 vdd d2 photodiode iph={iph2} cpd={cpd}
xpd3 vdd d3 photodiode iph={iph3} cpd={cpd}
vhold_a iout_a 0 {vout}
vhold_b iout_b 0 {vout}
.include pair_pins.spice

* a probe in each loop; the one not measured carries no AC and closes its loop
vprobe_a fa ra dc 0 ac 0
iprobe_a 0 ra dc 0 ac 0
vprobe_b fb rb dc 0 ac 0
iprobe_b 0 rb dc 0 ac 0

* Vectors made before the first analysis sit in the constants plot, which every later
* plot can read and write.
.control
let margins = vector(2)
let measured = 0
op
.include pair_opcheck.ctl
if biased
  set tian_vprobe = vprobe_a tian_iprobe = iprobe_a tian_return = ra tian_forward = fa
  .include tian.ctl
  if negative_feedback
    let margins[0] = margin
    let measured = measured + 1
  end
  set tian_vprobe = vprobe_b tian_iprobe = iprobe_b tian_return = rb tian_forward = fb
  .include tian.ctl
  if negative_feedback
    let margins[1] = margin
    let measured = measured + 1
  end
  if measured eq 2
    let pm_a_deg = margins[0]
    let pm_b_deg = margins[1]
    print pm_a_deg pm_b_deg
  end
end
.endc
.end
