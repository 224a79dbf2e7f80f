* Constant-gm bias reference for the photocurrent channel
.subckt bias vdd vss nbias pcasc pfc pg

* beta multiplier, PMOS side
* pg leaves the cell so that a copy of the K branch can feed other nbias lines.
* K = 3 on 16/2 units: the lvt PMOS sits in moderate inversion here, and 8/2 with K = 4
* settles near 3.5 uA on 34 kOhm
* drawn in 8/2 fingers, the unit's two split around the K device's six
xmpa pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2
+ ad=4.64 as=4.64 pd=33.16 ps=33.16
* own well at sref, so the K device sees no body effect
xmpk ng pg sref sref sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6
+ ad=6.96 as=9.28 pd=49.74 ps=66.32
* 34 kOhm in two strips, shortened by one head's worth
xrref1 vdd rref1 vss sky130_fd_pr__res_high_po w=1.41 l=72.61
xrref2 rref1 sref vss sky130_fd_pr__res_high_po w=1.41 l=72.61

* beta multiplier, NMOS pair
* two NMOS current units, 8/8 on 160 kOhm; xmna is the diode that every nbias copy scales
* every 160 kOhm is five strips, shortened so the four extra heads keep its value
xmna ng ng sna vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xrna1 sna rna1 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrna2 rna1 rna2 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrna3 rna2 rna3 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrna4 rna3 rna4 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrna5 rna4 vss vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xmnb pg ng snb vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnb1 snb rnb1 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnb2 rnb1 rnb2 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnb3 rnb2 rnb3 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnb4 rnb3 rnb4 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnb5 rnb4 vss vss sky130_fd_pr__res_high_po w=1.41 l=137.74

* bias line decoupling
* MIM rather than MOS, so that the lines are held at zero bias during the supply ramp
xcpg pg vdd sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcng ng vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* start-up
* two long PMOS in series keep the pull-up at 0.15 to 0.45 uA over corners; L stays under
* 20 um, where the ss model of this bin has a negative Pclm
xmpu1 pu vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmpu2 st vss pu vdd sky130_fd_pr__pfet_01v8 w=0.42 l=19.5
+ ad=0.12 as=0.12 pd=1.42 ps=1.42
xmsense st ng vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xmstart pg st ng vss sky130_fd_pr__nfet_01v8 w=1 l=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* nbias filter
* 4 MOhm into 59 pF gives tau = 235 us and R*C^2 = 1.4e-14, and ramp benches wait 2 ms.
* The resistor also keeps the capacitor from loading ng while the loop starts.
* 4 MOhm is thirty strips of the 0.35 um device, each extra head worth 0.97 um of body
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

* cascode gate line
* half unit at half Iref
xmnc pcasc ng snc vss sky130_fd_pr__nfet_01v8 w=4 l=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnc1 snc rnc1 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnc2 rnc1 rnc2 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnc3 rnc2 rnc3 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnc4 rnc3 rnc4 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnc5 rnc4 smid vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnc6 smid rnc5 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnc7 rnc5 rnc6 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnc8 rnc6 rnc7 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnc9 rnc7 rnc8 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnc10 rnc8 vss vss sky130_fd_pr__res_high_po w=1.41 l=137.74
* two stacked lvt diodes, the lower one in its own well; its 1/2 puts vdd - pcasc at about
* 1.16 V at tt, 0.93 V at ff_hot and 0.78 V at fs_hot, so the mirror's output PMOS keeps 0.4 V
* of VSD at full scale where the fast PMOS corners pull the line up, and the cascode still
* has 0.5 V at ss_cold with the output at 0.5 V
xmpc1 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3
+ ad=4.64 as=4.64 pd=33.16 ps=33.16
xmpc2 pcasc pcasc pcm pcm sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower cascode gate line
* pfc sits one replica VSG below vdd - Iref*182k (about 0.4 V, 5.35 times the VSG step of the
* multiplier), so the follower keeps 0.25 to 0.4 V across M2 at every corner
xmnf pfc ng snf vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnf1 snf rnf1 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnf2 rnf1 rnf2 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnf3 rnf2 rnf3 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnf4 rnf3 rnf4 vss sky130_fd_pr__res_high_po w=1.41 l=137.74
xrnf5 rnf4 vss vss sky130_fd_pr__res_high_po w=1.41 l=137.74
* 182 kOhm in six strips
xrfs1 vdd rfs1 vss sky130_fd_pr__res_high_po w=1.41 l=130.5
xrfs2 rfs1 rfs2 vss sky130_fd_pr__res_high_po w=1.41 l=130.5
xrfs3 rfs2 rfs3 vss sky130_fd_pr__res_high_po w=1.41 l=130.5
xrfs4 rfs3 rfs4 vss sky130_fd_pr__res_high_po w=1.41 l=130.5
xrfs5 rfs4 rfs5 vss sky130_fd_pr__res_high_po w=1.41 l=130.5
xrfs6 rfs5 pfr vss sky130_fd_pr__res_high_po w=1.41 l=130.5
xmpf pfc pfc pfr pfr sky130_fd_pr__pfet_01v8_lvt w=14 l=1 nf=2
+ ad=2.03 as=4.06 pd=14.58 ps=29.16
.ends bias
