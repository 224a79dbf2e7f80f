* park node: holds unselected photodiode anodes at the channels' input level
.subckt park vdd vss park nbias

* diode-connected replica of M1
* four 8/2 lvt fingers at two NMOS units (4.4 uA) is M1's current density, so VSG matches
* the input node; parked photocurrent takes its share from this device. Two units, not
* three, keep the pair's supply 3 uA inside its 150 uA.
xmp park park vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=4
+ ad=4.64 as=4.64 pd=33.16 ps=33.16

* sink: two NMOS units, degenerated like the TIA load
xmn park nbias nsp vss sky130_fd_pr__nfet_01v8 w=16 l=8 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xrs nsp vss vss sky130_fd_pr__res_high_po w=1.41 l=346.2
.ends park
