* diode select: each photodiode anode goes to channel A, channel B or the park node
.subckt select vdd vss d0 d1 d2 d3 pd_a pd_b park a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n
+ p0_n p1_n p2_n p3_n

* Every switch is an lvt PMOS with its well at vdd, since the anodes sit at the input
* common mode (0.9 V at ss_cold) where a standard PMOS is off. Eight 10/0.35 fingers
* keep Ron near 260 Ohm at ss_cold and 0 C; its noise then stays under 10 fA/rtHz
* at the input with 70 pF. The park switch carries at most 300 nA and is one finger.

* Junctions as drawn (layout/select.py, 0.33 um columns): each channel column lies between
* two fingers of one switch, four columns a switch. A diode's nine columns are shared by its
* A and B switches, which take half each, and by its park switch, which takes half of one
* and shares the park column with its neighbour's.

* d0
xa0 d0 a0_n pd_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=14.03 as=13.2 pd=87.8 ps=82.64
xb0 d0 b0_n pd_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=14.03 as=13.2 pd=87.8 ps=82.64
xp0 d0 p0_n park vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=1.65 as=1.65 pd=10.33 ps=10.33

* d1
xa1 d1 a1_n pd_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=14.03 as=13.2 pd=87.8 ps=82.64
xb1 d1 b1_n pd_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=14.03 as=13.2 pd=87.8 ps=82.64
xp1 d1 p1_n park vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=1.65 as=1.65 pd=10.33 ps=10.33

* d2
xa2 d2 a2_n pd_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=14.03 as=13.2 pd=87.8 ps=82.64
xb2 d2 b2_n pd_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=14.03 as=13.2 pd=87.8 ps=82.64
xp2 d2 p2_n park vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=1.65 as=1.65 pd=10.33 ps=10.33

* d3
xa3 d3 a3_n pd_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=14.03 as=13.2 pd=87.8 ps=82.64
xb3 d3 b3_n pd_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=14.03 as=13.2 pd=87.8 ps=82.64
xp3 d3 p3_n park vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=1.65 as=1.65 pd=10.33 ps=10.33

.ends select
