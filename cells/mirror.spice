* mirror: the core's copy current, 1:6 to the output
.subckt mirror vdd vss pgm pcasc iout

* PMOS diode side, fed at pgm by MNcopy in the core
* lvt, since pfet_01v8 would need about 1.3 V of VSG at 2.5 uA
* drawn as two 8/8 fingers in the middle of the output's row, cascode likewise in its own row
xmpd pdc pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=8 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16
xmpdc pgm pcasc pdc vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2
+ ad=2.32 as=4.64 pd=16.58 ps=33.16

* 1:6 output with low-voltage cascode
* large area for flicker noise, since the output carries the diode side's noise six times
xmpo poc pgm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=8 nf=12
+ ad=13.92 as=16.24 pd=129.5 ps=151.1
xmpoc iout pcasc poc vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=1 nf=12
+ ad=13.92 as=16.24 pd=129.5 ps=151.1
.ends mirror
