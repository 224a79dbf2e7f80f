* diode select: each photodiode anode goes to channel A, channel B or the park node
.subckt select vdd vss d0 d1 d2 d3 pd_a pd_b park a0_n a1_n a2_n a3_n b0_n b1_n b2_n b3_n
+ p0_n p1_n p2_n p3_n

* Every switch is an lvt PMOS with its well at vdd, since the anodes sit at the input
* common mode (0.9 V at ss_cold) where a standard PMOS is off. Eight 10/0.35 fingers
* keep Ron near 260 Ohm at ss_cold and 0 C; its noise then stays under 10 fA/rtHz
* at the input with 70 pF. The park switch carries at most 300 nA and is one finger.

* d0
xa0 d0 a0_n pd_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82 ps=102.6
xb0 d0 b0_n pd_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82 ps=102.6
xp0 d0 p0_n park vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* d1
xa1 d1 a1_n pd_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82 ps=102.6
xb1 d1 b1_n pd_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82 ps=102.6
xp1 d1 p1_n park vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* d2
xa2 d2 a2_n pd_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82 ps=102.6
xb2 d2 b2_n pd_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82 ps=102.6
xp2 d2 p2_n park vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* d3
xa3 d3 a3_n pd_a vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82 ps=102.6
xb3 d3 b3_n pd_b vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82 ps=102.6
xp3 d3 p3_n park vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35
+ ad=2.9 as=2.9 pd=20.58 ps=20.58

* wire load estimate
* the channel inputs run past all four diodes
cw1 pd_a vss 40f
cw2 pd_b vss 40f
cw3 park vss 40f
cw4 d0 vss 20f
cw5 d1 vss 20f
cw6 d2 vss 20f
cw7 d3 vss 20f
.ends select
