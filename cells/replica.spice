* copy of the reference's K branch, whose ng feeds the channel pair's nbias filters
.subckt replica vdd vss pg ng

* K device with its own Rref and its well at its source, as in the reference, so that it
* carries Iref at the reference's own VSG and VSD
xmpk ng pg sk sk sky130_fd_pr__pfet_01v8_lvt w=48 l=2
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
xrref vdd sk vss sky130_fd_pr__res_high_po w=1.41 l=146.42

* NMOS diode like the reference's, so that ng sits where the reference's does
xmn ng ng sn vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xrn sn vss vss sky130_fd_pr__res_high_po w=1.41 l=693.5

* wire load estimate
cw1 pg vss 20f
cw2 sk vss 30f
cw3 ng vss 15f
cw4 sn vss 5f
.ends replica
