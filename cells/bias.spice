* Constant-gm bias reference for the photocurrent channel
.subckt bias vdd vss nbias pcasc pfc pg

* beta multiplier, PMOS side
* pg leaves the cell so that a copy of the K branch can feed other nbias lines.
* K = 3 on 16/2 units: the lvt PMOS sits in moderate inversion here, and 8/2 with K = 4
* settles near 3.5 uA on 34 kOhm
xmpa pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* own well at sref, so the K device sees no body effect
xmpk ng pg sref sref sky130_fd_pr__pfet_01v8_lvt w=48 l=2
+ ad=13.92 as=13.92 pd=96.58 ps=96.58
xrref vdd sref vss sky130_fd_pr__res_high_po w=1.41 l=146.42

* beta multiplier, NMOS pair
* two NMOS current units, 8/8 on 160 kOhm; xmna is the diode that every nbias copy scales
xmna ng ng sna vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xrna sna vss vss sky130_fd_pr__res_high_po w=1.41 l=693.5
xmnb pg ng snb vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnb snb vss vss sky130_fd_pr__res_high_po w=1.41 l=693.5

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
xrf ng nbias vss sky130_fd_pr__res_high_po w=0.35 l=4000
xcf vss nbias vss vss sky130_fd_pr__nfet_01v8 w=400 l=20
+ ad=116 as=116 pd=800.58 ps=800.58

* cascode gate line
* half unit at half Iref
xmnc pcasc ng snc vss sky130_fd_pr__nfet_01v8 w=4 l=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xrnc1 snc smid vss sky130_fd_pr__res_high_po w=1.41 l=693.5
xrnc2 smid vss vss sky130_fd_pr__res_high_po w=1.41 l=693.5
* two stacked lvt diodes, the lower one in its own well; its 1/2 puts vdd - pcasc at about
* 1.16 V at tt, 0.93 V at ff_hot and 0.78 V at fs_hot, so the mirror's output PMOS keeps 0.4 V
* of VSD at full scale where the fast PMOS corners pull the line up, and the cascode still
* has 0.5 V at ss_cold with the output at 0.5 V
xmpc1 pcm pcm vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1
+ ad=6.96 as=6.96 pd=48.58 ps=48.58
xmpc2 pcasc pcasc pcm pcm sky130_fd_pr__pfet_01v8_lvt w=1 l=2
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* follower cascode gate line
* pfc sits one replica VSG below vdd - Iref*182k (about 0.4 V, 5.35 times the VSG step of the
* multiplier), so the follower keeps 0.25 to 0.4 V across M2 at every corner
xmnf pfc ng snf vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xrnf snf vss vss sky130_fd_pr__res_high_po w=1.41 l=693.5
xrfs vdd pfr vss sky130_fd_pr__res_high_po w=1.41 l=789.05
xmpf pfc pfc pfr pfr sky130_fd_pr__pfet_01v8_lvt w=14 l=1
+ ad=4.06 as=4.06 pd=28.58 ps=28.58

* wire load estimate
cw1 pg vss 10f
cw2 ng vss 15f
cw3 sref vss 30f
cw4 sna vss 5f
cw5 snb vss 5f
cw6 st vss 3f
cw7 pu vss 2f
cw8 snc vss 5f
cw9 smid vss 3f
cw10 pcm vss 10f
cw11 pfc vss 10f
cw12 pfr vss 5f
cw13 snf vss 5f
.ends bias
