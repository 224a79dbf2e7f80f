* hoop-photoamp channel pair: four photodiode inputs, two channels on one reference
.subckt pair vdd vss d0 d1 d2 d3 iout_a iout_b lo_a lo_b
+ trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 trim_b4 trim_b3 trim_b2 trim_b1 trim_b0
+ a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n p0_n p1_n p2_n p3_n sleep_a sleep_b

* one reference; its own filtered nbias serves park only
xbias vdd vss nbias pcasc pfc pg bias
xpark vdd vss park nbias park

* a filter each, so that neither channel's load reads the other's swing on nbias
* The filters hang from a copy of the reference's K branch and not from its ng: there,
* their charging current after a supply ramp held the reference near 40 % of its current.
xreplica vdd vss pg ng_copy replica
xfilter_a vss ng_copy filt_a filter
xfilter_b vss ng_copy filt_b filter

xselect vdd vss d0 d1 d2 d3 pd_a pd_b park a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n
+ p0_n p1_n p2_n p3_n select

* channel A
xsleep_a vdd vss sleep_a pg ng_copy filt_a nbias_a pd_a g1_a park xf_a x_a sleep
xcore_a vdd vss pd_a g1_a lo_a trim_a4 trim_a3 trim_a2 trim_a1 trim_a0 nbias_a pfc xf_a x_a icopy_a core
xmirror_a vdd vss icopy_a pcasc iout_a mirror

* channel B
xsleep_b vdd vss sleep_b pg ng_copy filt_b nbias_b pd_b g1_b park xf_b x_b sleep
xcore_b vdd vss pd_b g1_b lo_b trim_b4 trim_b3 trim_b2 trim_b1 trim_b0 nbias_b pfc xf_b x_b icopy_b core
xmirror_b vdd vss icopy_b pcasc iout_b mirror

* wiring between the blocks, an estimate until the pair is drawn
* The blocks' extractions hold their own wiring; these are the runs from select to each
* core's input, from park to select, from the replica to both filters, and from each sleep
* cell to its core.
cwpd_a pd_a vss 20f
cwpd_b pd_b vss 20f
cwpark park vss 20f
cwng ng_copy vss 20f
cwnbias_a nbias_a vss 20f
cwnbias_b nbias_b vss 20f
.ends pair
