* nbias filter of one channel in the pair
.subckt filter vss ng nbias

* same 4 MOhm and 59 pF as the reference's own filter (tau = 235 us)
xrf ng nbias vss sky130_fd_pr__res_high_po w=0.35 l=4000
xcf vss nbias vss vss sky130_fd_pr__nfet_01v8 w=400 l=20
+ ad=116 as=116 pd=800.58 ps=800.58

* wire load estimate
* the run from the replica to a channel's core
cw1 nbias vss 20f
.ends filter
