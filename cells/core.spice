* core: transimpedance stage, flipped voltage follower and trimmed Rg
.subckt core vdd vss pd g1 lo trim4 trim3 trim2 trim1 trim0 nbias pfc xf x icopy

* transimpedance amplifier
* g1 and xf are joined to pd and x one level up; a stability bench breaks its loop there
* M1 runs at the reference unit's current density (20 x 16/2 at 20 Iref), so VSG1 tracks the unit
* drawn as 40 fingers of 8/2 split around M2's six in one common-centroid row
xm1 tia_out g1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=320 l=2 nf=40
+ ad=46.4 as=46.4 pd=331.6 ps=331.6
* load is 20 NMOS current units with Rs/20; gm*Rs about 4 keeps nbias noise off the gate
xmload tia_out nbias nsl vss sky130_fd_pr__nfet_01v8 w=160 l=8 nf=20
+ ad=23.2 as=25.5 pd=165.8 ps=182.4
xrsl nsl vss vss sky130_fd_pr__res_high_po w=1.41 l=33.53

* feedback network
* Rf is twelve 33.3 kOhm units: Rf2 is eight of them next to pd, Rf1 four plus a 1.35 kOhm
* piece that cancels the 1/gm1 term the low range would otherwise feel three times over
xrf2a pd rf2a vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf2b rf2a rf2b vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf2c rf2b rf2c vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf2d rf2c rf2d vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf2e rf2d rf2e vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf2f rf2e rf2f vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf2g rf2f rf2g vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf2h rf2g rf_mid vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf1a rf_mid rf1a vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf1b rf1a rf1b vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf1c rf1b rf1c vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf1d rf1c rf1d vss sky130_fd_pr__res_high_po w=1.41 l=143.53
xrf1e rf1d tia_out vss sky130_fd_pr__res_high_po w=1.41 l=4.65
* equal time constants put the feedback zero at about 190 kHz in both ranges, which holds
* the bandwidth above 100 kHz where res and cap are both high, and leaves room for the
* follower and mirror poles above it
xcf2 pd rf_mid sky130_fd_pr__cap_mim_m3_1 w=39.6 l=39.6
xcf1 rf_mid tia_out sky130_fd_pr__cap_mim_m3_1 w=55.55 l=55.55
xcc tia_out vdd sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* range switch
* sits at the input common mode (0.9 to 1.5 V), where the lvt PMOS does the conducting;
* 80/0.35 keeps Ron under 250 Ohm at ss_cold and 0 C
xswp pd gate_p rf_mid vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 nf=8
+ ad=11.6 as=14.5 pd=82 ps=102.6
xswn pd gate_n rf_mid vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=4
+ ad=2.9 as=4.35 pd=21.2 ps=31.7
xinvp lo_b lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn lo_b lo vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* switch gate ramps
* Each gate is driven by a current-starved inverter at about 13 nA, so it swings in 15 to
* 40 us and the switch's gate charge reaches pd as a few nA instead of one pulse.
* With its gate at pfc a pfet_01v8 sees an lvt VSG plus about 0.4 V, which keeps it in weak
* inversion at 12 to 17 nA over the corners. The diode copies that current 1:1 to both sinks.
xrampref ramp_n pfc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xrampdiode ramp_n ramp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* gate_p falls as lo rises
xpsource p_up pfc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpup gate_p lo p_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpdown gate_p lo p_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpsink p_down ramp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* 128 fF beside the PMOS gate cuts the slew by a third while its channel is on
xcgatep gate_p vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8
* gate_n rises as lo rises
xnsource n_up pfc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xnup gate_n lo_b n_up vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xndown gate_n lo_b n_down vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xnsink n_down ramp_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=4
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* the NMOS gate alone is about 30 fF and would swing in a few us
xcgaten gate_n vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8

* flipped voltage follower
* M2 matches the reference's K device (3 units at Iref) in its own well at s
xm2 d2 tia_out s s sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6
+ ad=6.96 as=6.96 pd=49.74 ps=49.74
* cascode on M2's drain raises the follower's loop gain from about 20 to 110 or more;
* it matches the bias block's pfc replica in density and has its own well
xmc2 xf pfc d2 d2 sky130_fd_pr__pfet_01v8_lvt w=16 l=1
+ ad=4.64 as=4.64 pd=32.58 ps=32.58
* one NMOS unit; its noise reaches the output one to one, hence the long L and degeneration
xmsink xf nbias nss vss sky130_fd_pr__nfet_01v8 w=8 l=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* five strips, 0.9 % above the reference's 160 kOhm with their heads, so Ib sits about 1 %
* under Iref: that lifts the standing current by 4 % and centres it between its limits
* over mismatch (make yield)
xrssa nss rss1 vss sky130_fd_pr__res_high_po w=1.41 l=139.0
xrssb rss1 rss2 vss sky130_fd_pr__res_high_po w=1.41 l=139.0
xrssc rss2 rss3 vss sky130_fd_pr__res_high_po w=1.41 l=139.0
xrssd rss3 rss4 vss sky130_fd_pr__res_high_po w=1.41 l=139.0
xrsse rss4 vss vss sky130_fd_pr__res_high_po w=1.41 l=139.0
* MNfb and its copy MNcopy: one common-centroid group (two 4/8 fingers each, crossed, with
* dummies) and their six strips interleaved around a centre dummy, so that the gain's 1:1 copy
* rests on matched devices. MNcopy's drain leaves the core as icopy for the mirror.
* degenerated, so that their noise and the copy ratio rest on the resistors
xmfb s x nfb vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
xmcopy icopy x ncopy vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=2
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* 80 kOhm each in three strips
xrfba nfb rfb1 vss sky130_fd_pr__res_high_po w=1.41 l=114.58
xrfbb rfb1 rfb2 vss sky130_fd_pr__res_high_po w=1.41 l=114.58
xrfbc rfb2 vss vss sky130_fd_pr__res_high_po w=1.41 l=114.58
xrcopya ncopy rcopy1 vss sky130_fd_pr__res_high_po w=1.41 l=114.58
xrcopyb rcopy1 rcopy2 vss sky130_fd_pr__res_high_po w=1.41 l=114.58
xrcopyc rcopy2 vss vss sky130_fd_pr__res_high_po w=1.41 l=114.58
xcx xf vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* Rg with its trim
* each segment is 1.15 times its step and its switch 0.15 times the segment, so that every
* closed switch leaves Ron/(1+0.15) behind and the steps stay binary at 0.55 %
xrg4 vdd rg4 vss sky130_fd_pr__res_high_po w=2.85 l=20.07
xrg3 rg4 rg3 vss sky130_fd_pr__res_high_po w=2.85 l=9.41
xrg2 rg3 rg2 vss sky130_fd_pr__res_high_po w=5.73 l=9.44
xrg1 rg2 rg1 vss sky130_fd_pr__res_high_po w=5.73 l=4.08
xrg0 rg1 rg0 vss sky130_fd_pr__res_high_po w=5.73 l=1.4
xrgfix rg0 s vss sky130_fd_pr__res_high_po w=1.41 l=88.73
xsw4 vdd trim4 rg4 vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15
+ ad=2.61 as=2.61 pd=18.58 ps=18.58
xsw3 rg4 trim3 rg3 vdd sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=2
+ ad=2.61 as=5.22 pd=18.58 ps=37.16
xsw2 rg3 trim2 rg2 vdd sky130_fd_pr__pfet_01v8 w=36 l=0.15 nf=4
+ ad=5.22 as=7.83 pd=37.16 ps=55.74
xsw1 rg2 trim1 rg1 vdd sky130_fd_pr__pfet_01v8 w=72 l=0.15 nf=8
+ ad=10.44 as=13.05 pd=74.32 ps=92.9
xsw0 rg1 trim0 rg0 vdd sky130_fd_pr__pfet_01v8 w=144 l=0.15 nf=16
+ ad=20.88 as=23.49 pd=148.6 ps=167.2

.ends core
