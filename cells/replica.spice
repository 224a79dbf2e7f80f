* copy of the reference's K branch, whose ng feeds the channel pair's nbias filters
.subckt replica vdd vss pg ng

* K device with its own Rref and its well at its source, as in the reference, so that it
* carries Iref at the reference's own VSG and VSD; its fingers are written as the reference's
xmpk ng pg sk sk sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6
+ ad=6.96 as=9.28 pd=49.74 ps=66.32
* Rref in two strips, as the reference draws it
xrref1 vdd rref1 vss sky130_fd_pr__res_high_po w=1.41 l=72.61
xrref2 rref1 sk vss sky130_fd_pr__res_high_po w=1.41 l=72.61

* NMOS diode like the reference's, so that ng sits where the reference's does
xmn ng ng sn vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* 160 kOhm in five strips, drawn as the reference's, shortened so the four extra heads
* keep its value
xrn1 sn rn1 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrn2 rn1 rn2 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrn3 rn2 rn3 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrn4 rn3 rn4 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrn5 rn4 vss vss sky130_fd_pr__res_high_po w=1.41 l=137.74
.ends replica
