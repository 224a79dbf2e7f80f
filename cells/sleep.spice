* sleep cell of one channel in the pair: sleep high puts the channel to sleep
.subckt sleep vdd vss sleep pg ng_copy filt nbias pd g1 park xf x

* sleep_n
xinvp sleep_n sleep vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn sleep_n sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* nbias to the core
* The series switch carries no DC current. It is an lvt PMOS in its own well at the filter
* side, since an NMOS at the nbias level does not conduct at ss_cold. With 1/0.35 the pair's
* input noise at 10 kHz stays within 1 fA/rtHz of the single channel's at tt (pair_noise).
xseries filt sleep nbias filt sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xnbias_off nbias sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* follower output to MNfb and MNcopy
* Asleep, x is pulled low and xf is let go, so M2 and its cascode find no path for their
* current: with pd parked, tia_out sits at the park level and M2 would otherwise conduct.
* Awake, it sits inside the follower's loop; its resistance costs that loop its margin at
* ss_cold with full-scale light (README, known limits).
xfollow xf sleep_n x vss sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
xx_off x sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* input held at the park level
* The gate switch sits in the transimpedance loop with M1's 3.6 pF, and asleep it leaks from
* g1 at vdd into the parked pd: 20/0.35 passed about 0.6 uA there at ff_hot, and 10/0.5 keeps
* the loop's margin above 80 degrees with 4.7 pF at ss_cold. It must be lvt, since pd sits at
* 0.9 V at ss_cold. The pull-up is a standard PMOS, since an lvt one leaks 0.7 nA into g1 at
* ff_hot while the channel is awake.
* drawn as four 2.5 um fingers
xgate pd sleep g1 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.5
+ ad=2.9 as=2.9 pd=20.58 ps=20.58
xg1_up g1 sleep_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xpark pd sleep_n park vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* bypass hold timer
* The source is 1/152 of the reference's unit into 5 pF, for a hold of 108 to 241 us over
* the corners against its floor of 80 us. The reset holds the timer at zero while the
* channel sleeps, so the bypass is on then too.
xtsource ramp pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xtreset ramp sleep vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xtcap ramp vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50
* long devices keep the crowbar current small while the ramp crosses the threshold
xtrip1p tripped ramp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrip1n tripped ramp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2
+ ad=0.122 as=0.122 pd=1.42 ps=1.42
xtrip2p hold_n tripped vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrip2n hold_n tripped vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.122 as=0.122 pd=1.42 ps=1.42

* filter bypass
* Held fully on, it lets the replica's diode refill the filter after the load and sink gates
* take their 3.6 to 4.2 pC at wake; an lvt PMOS in its own well at ng_copy. It is kept
* small because its channel charge lands on the filter as it opens: 4/0.5 kicked the output
* by another 0.6 % for a few us at ff_hot.
xbypass ng_copy hold_n filt ng_copy sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sleep
