* nbias filter of one channel in the pair
.subckt filter vss ng nbias

* same 4 MOhm and 59 pF as the reference's own filter (tau = 235 us)
* thirty strips of the 0.35 um device as the reference draws them, each extra head worth
* 0.97 um of body
xrf1 ng rf1 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf2 rf1 rf2 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf3 rf2 rf3 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf4 rf3 rf4 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf5 rf4 rf5 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf6 rf5 rf6 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf7 rf6 rf7 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf8 rf7 rf8 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf9 rf8 rf9 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf10 rf9 rf10 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf11 rf10 rf11 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf12 rf11 rf12 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf13 rf12 rf13 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf14 rf13 rf14 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf15 rf14 rf15 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf16 rf15 rf16 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf17 rf16 rf17 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf18 rf17 rf18 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf19 rf18 rf19 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf20 rf19 rf20 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf21 rf20 rf21 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf22 rf21 rf22 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf23 rf22 rf23 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf24 rf23 rf24 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf25 rf24 rf25 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf26 rf25 rf26 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf27 rf26 rf27 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf28 rf27 rf28 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf29 rf28 rf29 vss sky130_fd_pr__res_high_po w=0.35 l=132.4
xrf30 rf29 nbias vss sky130_fd_pr__res_high_po w=0.35 l=132.4
* sixteen 25/20 fingers
xcf vss nbias vss vss sky130_fd_pr__nfet_01v8 w=400 l=20 nf=16
+ ad=58 as=72.5 pd=404.64 ps=505.8
.ends filter
