Design failures
===============

Each entry is a failure that a simulation, DRC or LVS showed while the channel was built
and its core drawn, with its cause and the fix. The figures are from the corner named, from
single-bench runs (``signoff sim signoff/photoamp.toml BENCH --corner ...``), from hand-run
copies of the same decks with the kit's models, or from ``signoff run`` and ``signoff
extract`` on the core or on a scratch cell holding one group of it, made while the block was
being designed or drawn. CI does not repeat them; the figures that hold now are in the
README's results.

Reference current 3.5 uA instead of 2 uA
   The beta multiplier was first drawn with 8/2 lvt units and K = 4 on 34 kOhm. At L = 2 um
   the lvt PMOS is in moderate inversion with a slope near 96 mV per decade, so the VSG
   difference at a density ratio of 4 is about 102 mV, not 68 mV, and Iref settled near
   3.5 uA. Even very wide units stay above 2.2 uA. We moved to K = 3 on 16/2 units, which
   gives 2.2 uA at tt, and rescaled M1 (320/2) and M2 to keep their densities.

Input noise 328 fA/rtHz at tt
   The first noise run showed the follower's shunt MNfb and its mirror copy MNcopy at about
   118 fA each and the sink at 96 fA, all flicker noise of small NMOS that reaches the
   output one to one. MNfb and MNcopy now sit on 80 kOhm source resistors, the NMOS current
   unit became 8/8 on 160 kOhm (sink, load and reference alike), and the mirror's PMOS got
   larger areas. The same corner then read 232 fA/rtHz.

Standing current 9.5 uA at ff_hot
   With Ib equal to Iref and M2's drain at about 1 V, the VSG difference in the core (about
   80 mV) over Rg left 1.14 uA in MNfb at tt, 6.9 uA at the output, and 9.5 uA at ff_hot
   before any trim moved Rg. For a while the sink was 9/8 of a unit (Ib = 1.125 Iref). Once
   M2 got its cascode, its drain sits about 0.3 V below s, its current at a given VSG fell,
   and the standing current dropped by about 1.2 uA, so the sink went back to one unit.
   In the sign-off run of the README the output stands between 3.7 uA (ss_cold) and
   7.2 uA (ff_hot) at the trimmed code, and between 4.3 and 5.7 uA over the 30 mismatch
   samples at tt.

Start-up 24 us at ss_cold
   With the nbias filter at 1.2 MOhm into 59 pF, the reference had to charge the filter
   capacitor through ng while it started, and at 1.62 V and 0 C it crossed half its
   current only at 24 us. A separate nbias diode fed by a PMOS copy cured the start-up, but
   with the same filter the bias path then added about 73 fA/rtHz at tt. We kept nbias on the reference's own diode and raised the filter resistor to
   4 MOhm, which isolates the capacitor: start-up is 10.2 us at ss_cold, 8.5 us at tt and
   7.1 us at ff_hot. Every bench that starts from a supply ramp waits 2 ms.

nbias filter sized by the R*C^2 rule alone
   1.6 MOhm into 59 pF meets R*C^2 = 4e-15 but gave 48 nV/rtHz on nbias, because the rule
   covers only the resistor's own noise and not the noise of the diode it filters. The
   resistor was raised until nbias stayed under 30 nV/rtHz at ff_hot.

pcasc left the mirror's diode-side cascode in triode at ff_hot
   A single weak lvt diode barely moves over corners, while the mirror's allowed window
   moves by about 0.27 V. Two stacked lvt diodes, the lower one in its own well, track it.

Follower loop gain of 16 at zero light
   With MNfb degenerated for noise, the flipped voltage follower's loop gain at 10 Hz was
   16 at zero light and 20 at full scale (M2's drain resistance is only about 4 MOhm at
   L = 2 um). The stage lost about 4.5 % of gain, and the trim sat at code 12. M2 now has a
   cascode whose gate (pfc) the bias block sets one replica VSG below vdd - Iref*182 kOhm.
   The loop gain is 110 at zero light and 213 at full scale, and Rg's fixed part was
   lengthened to bring the typical corner back to code 16.

Chain gain read 104 A/A at tt
   The trapezoidal rule rang at the time step on the output current (about 40 nA at 1 MHz),
   and the peak-to-peak measure caught the ringing, together with a slow drift while the
   nbias filter settled. The ramp benches use Gear integration and wait 2 ms; the chain
   then reads 99.9 A/A.

Bandwidth 83 kHz at ss_cold
   With the mirror's main PMOS at 8/16 and 48/16, about 900 um2 of gate with a low gm sat
   on the diode node, and the bandwidth fell to 83 kHz at ss_cold. The feedback zero moved
   from 130 to 150 kHz (Cf1 and Cf2 down 15 %), which gave 93 kHz, and with the mains back
   at 16/8 and 96/8 (same area, more gm) the channel reaches 104 kHz at ss_cold. Both loops
   keep more than 85 degrees of margin.

Range switch 256 Ohm at ss_cold and 0 C
   The 60/0.35 lvt PMOS of the transmission gate was above its 250 Ohm target at the cold,
   slow corner. It is now 80/0.35 and reads about 190 Ohm there.

Gain rose 1.35 % from 0 to 70 C
   The trimmed gain at tt went from 104.2 to 105.6 A/A (before Rg was retuned) between 0 and
   70 C, and the rise was all in the PMOS 1:6 mirror. Its main devices had been changed to
   8/16 and 48/16, which need more room than the pcasc line gives them, so they ran in
   triode (0.27 V across them against 0.49 V of saturation voltage at ff_hot). The mains are
   back at 16/8 and 96/8, and the lower pcasc diode went from 3/1 to 2/1 to centre the
   window at ff_hot. The DC gain now moves 0.23 % from 0 to 70 C at tt.

Untrimmed gain 97.3 A/A at tt
   The first fixed part of Rg put the typical corner at code 12. Rg's fixed part was
   shortened until code 16 trims the typical corner.

Photodiode shot noise 4.4 % high
   The first shot-noise generator was a resistor of 2kT/(qI) held at 27 C by its instance
   temp, whose current a CCCS copied into the diode. Its known-answer test read 186.9
   instead of 179.0 fA/rtHz at 100 nA: ngspice's resistor noise with temp=27 came out as if
   at about 54 C. The generator is now a diode biased at the photocurrent in a loop of its
   own, whose shot noise is 2qI at any temperature; the test reads 179.0 fA/rtHz at 27 and
   70 C.

AC gain read twice the input
   The photodiode model's own AC source and the forcing source both carried 1 A, so gains
   read about 191 A/A. The model's AC magnitude now defaults to zero and a bench that uses
   it sets it.

Range change threw the output above full scale
   A range change swung the transmission gate's gates rail to rail in about 1 ns. The
   range-change bench showed the output leaving the band between its two settled levels by
   1.9 uA after lo rose and 3.1 uA after it fell at tt, and by 4.1 and 10 uA at ff_hot,
   settling in about 5 us. Each gate is now driven by a current-starved inverter at about
   13 nA into 128 fF, which ramps it over 15 to 40 us. The excursions on the extracted core
   are 0.22 and 0.03 uA at tt and 0.32 and 0.02 uA at ff_hot.

Ramp current from nbias far too large
   The first starved inverters took their current from nbias. Even three 0.42/16 NMOS in
   series carried 180 to 340 nA, because nbias sits about 0.35 V above the VGS of an
   undegenerated device. The ramp reference is now a pfet_01v8 with its gate at pfc, which
   runs in weak inversion at 12.5 to 17.1 nA over the corners.

Negative Pclm at W/L = 0.42/20 in the ss models
   A trial drive with 0.42/20 devices failed its operating point at ss_cold. That bin of
   nfet_01v8 and pfet_01v8 has a negative Pclm at exactly L = 20 um in the ss corner, and
   signoff's ngspice setup hides the model check. The drive uses L = 4 um, and the
   reference's two start-up pull-ups went from 0.42/20 to 0.42/19.5 (start-up 7.1, 10.2 and
   6.8 us at tt, ss_cold and ff_hot afterwards).

Range-change margin of two on the first drive
   With only the gate capacitance on each node, the PMOS gate moved slowly while its channel
   was off and fast once it formed, which is when the charge reaches pd. The excursion was
   0.51 uA at ff_hot, and 0.46 uA when the NMOS gate (about 30 fF) swung in a few us. A
   128 fF MIM on each gate brought it to 0.35 uA on the schematic.

Bandwidth lost 4.6 kHz on the extraction
   The first extracted core read 119.9 kHz at tt against 124.6 kHz on the schematic, over the
   3 kHz budget. Magic's extraction added 334 fF between rf_mid and tia_out and 189 fF between
   pd and rf_mid, about 4 % of Cf1 and Cf2. It was the met4 over each MIM's met3 bottom
   plate, counted at 0.084 fF/um2, although the capm top plate lies between the two. The
   top plates are now contacted by two met4 straps along their sides, and the loss is 1.3 kHz
   at tt, 1.1 kHz at ss_cold and 1.5 kHz at ff_hot.

MIM bottom plates too close
   Two MIM blocks placed 1.0 um apart had their met3 bottom plates 1.06 um apart, under the
   1.2 um that capm.2b (KLayout) and capm.11 (Magic) ask for. MIM blocks are now kept 1.2 um
   apart.

Drawing slips found by DRC
   The implants of neighbouring devices left narrow gaps (nsdm.1, psdm.1, 0.25 to 0.35 um
   where 0.38 is needed), so each device row now has one implant box. A gate pad's met1,
   grown sideways for minimum area, came within 0.125 um of a source column (m1.2); it now
   grows along the poly, and a floating-point comparison that flipped that choice at one
   place was replaced by a rounded one. A via2 on Cx's top-plate pin overlapped the
   capacitor's own cuts (via2.1a), and a via on a switch gate pad overlapped the pad's via
   array (via.2); both lines now land on the existing metal. Two via pads sat next to
   diffusion columns (m1.2) and were moved.

Drawing slips found by LVS
   The met4 vdd spine stopped 10 nm short of its bar, which left the trim well and Rg's vdd
   end open. The n-well bridge to the range PMOS stopped below its turned group's well, which
   left that well apart from vdd. A vss via pad on the drive's p-tap touched gate_n's met2
   line, and the vdd met4 drop into the drive ran through a gate capacitor's met4 top plate,
   which shorted gate_n to vss and gate_p to vdd. M2's cascode well tap was not tied to d2,
   and trim nets shared by neighbouring rows were not joined. Each was redrawn, and the core
   now matches its schematic.

Model noise 2.5 % above the transistors at ff_hot
   The model's input noise was first fitted as a white floor with a 1/f corner over 10 Hz to
   10 kHz. The channel's low-frequency noise does not fall as 1/f (the excess power falls
   about 6 times per decade between 10 and 100 Hz), so the least-squares floor settled
   above the 10 kHz figure: the model read 272.6 fA/rtHz against 265.8 for the transistors
   at ff_hot, although the two block runs added up to 265.9. The fit now takes 100 Hz,
   1 kHz and 10 kHz, which leaves the model within 0.2 % at 10 kHz at the three corners;
   below 100 Hz the model reads high (about 17 % at 10 Hz).

Gain rising with the carrier at fs_hot
   The crossed-corner runs (``make crossed``) found the mirror's bottom output PMOS (xmpo)
   out of saturation at 100 nA at fs_hot (VSD less VDSAT at -0.027 V). The fs corner has
   the fastest lvt PMOS of the kit, and the pcasc line, two stacked lvt diodes below vdd,
   rose to 0.57 V below vdd there. The trimmed gain at 10 kHz rose from 98.7 A/A at zero
   light to 102.9 at 100 nA, and 3.2 % of the same spread showed at the locked ff_hot. No
   row read it, since the gain rows are taken at 50 nA. The lower diode of the pcasc line
   went from 2/1 to 1/2, which puts vdd - pcasc at about 0.93 V at ff_hot and 0.78 V at
   fs_hot and keeps 0.5 V across the output cascode at ss_cold with the output at 0.5 V.
   The trimmed gain at 100 nA and 70 C then read 100.18 A/A at ff_hot and 99.89 at fs_hot
   (``signoff sim ... trim --corner ff_hot --at temp=70``, and the same on
   ``records/crossed.toml`` at fs_hot), and the own row ``gain_hi_full_scale`` now holds
   the trimmed gain at full scale over 0 to 70 C at every corner.

Pair's reference held at 40 % of its current after the ramp
   The pair first hung both channel filters from the reference's ng, as its own filter is.
   The pair's start-up bench (``signoff sim signoff/photoamp.toml pair_startup``) then read
   21.6 us at tt against 20 us, although ss_cold and ff_hot read 8.6 and 6.8 us. Iref rose
   to about 0.85 uA by 10 us and stayed there until the start-up turned off at 18 us. The
   three filters draw up to 0.5 uA from ng while their capacitors charge, which the beta
   multiplier amplifies like any load on ng, and the loop found a quasi-stable point near
   40 % of its current that moved only as the filters charged (235 us). A start-up device
   twice as wide (w = 2) read 7.6 us, but only because a spike during the start-up crossed
   half the final current; the plateau was unchanged, so it was not kept. Hanging the
   channel filters from the reference's filtered nbias (two RC sections in series) read
   8.4 us, but the first section then charged three capacitors: after the benches' 2 ms wait
   the outputs still read 17.4 uA at full scale instead of 15.1 uA. The channel filters now
   hang from a copy of the multiplier's K branch (``cells/replica.spice``: the K device with
   its own Rref and well, and the NMOS diode), which carries the reference's current at its
   own VSG and VSD without being part of the loop. Its ng read within 0.3 uV of the
   reference's at the three corners, and the start-up 8.3, 8.7 and 6.8 us at tt, ss_cold and
   ff_hot.

Pair's supply at 149 uA
   The copy of the K branch adds one reference current, and the pair's supply read
   148.96 uA at tt against 150 uA (``signoff sim signoff/photoamp.toml pair_supply``). Park
   went from three NMOS units (6.6 uA) to two (4.4 uA), with its PMOS cut to four fingers to
   keep M1's current density. The supply then read 146.8 uA at tt, and the park offset with
   1.2 uA parked rose from 17.3 to 27.3 mV at ss_cold, inside the 50 mV budget.

Register's shift enable timed from the wrong edge
   The first constraints gave cs_n an input delay from the falling edge of sclk, as sdi has.
   cs_n is also the clock of the applied word, so OpenSTA launched the chain's shift enable
   from the cs_n clock's own rising edge and compared it with the rising edge of sclk at the
   same instant. The routed block read a hold slack of -0.10 ns at the fast corner on that
   path (cs_n through its clock buffers into the enable multiplexer of chain[16]), in an
   OpenSTA session on the flow's final database; every other hold path passed. The
   interface has cs_n fall at least half a period before the first rising edge of sclk and
   rise at least half a period after the last, so the constraint now gives the path from the
   cs_n port to the chain a 40 ns maximum delay and no hold check, as it does the path from
   the chain to the applied word. The worst hold slack at the fast corner then read
   0.064 ns, on chain[0] to chain[1].

Copy pair's dummies counted by LVS
   MNfb and MNcopy were first drawn as two rows of 4/8 fingers with a dummy at each end whose
   source and drain sat on the neighbouring column's net (nfb or ncopy) and whose gate went
   to the ring at vss. ``signoff extract signoff/core.toml`` reported 12 nfet_01v8 in the
   layout against 10 in the schematic: a device with only its source and drain joined is
   still a device to netgen. Each dummy's gate now goes to the column beside it, so gate,
   source and drain share one net and the dummy drops out, as the matched pair's dummies at
   vdd already did.

Bandwidth stretch missed at two crossed corners
   ``make crossed`` at 71b0d80 read the -3 dB frequency at 98.2 kHz at ss_hot and 92.5 kHz
   at ff_hot_high_rc, against the 100 kHz stretch row. Both corners have resistors and
   capacitors high at 70 C, so Rf times Cf is at its largest, and the feedback zero (150 kHz
   at nominal) sets the response. Cf1 and Cf2 were made 20 % smaller in area (55.55 and
   39.6 um a side, the zero near 190 kHz), which keeps their equal time constants. On the
   schematic (``signoff sim records/crossed.toml bandwidth --corner ... --schematic``) the
   two corners went from 93.5 and 99.3 kHz to 111.2 and 119.3 kHz; a first step of 15 %
   gave only 106.1 and 113.5 kHz, too close to the row for the 3 kHz that the extraction
   may take. With the extracted blocks the noise at 10 kHz at tt read 235.21 fA/rtHz,
   against 235.19 before, and the transimpedance loop's least phase margin at ff_hot read
   88.4 degrees on the schematic.

Standing current 3.2 sigma from its lower limit
   A 200-sample run of the standing current at ss_cold (low range, 0.5 V, each sample at
   its trimmed code) at 71b0d80 read a mean of 3.70 uA and a sigma of 0.378 uA, 3.2 sigma
   from 2.5 uA. Before any change, 50-sample runs with ``tools/standing_yield.py`` at
   792a1d9 read 3.957 uA and 0.359 uA at ss_cold (4.05 sigma) and 7.367 uA and 0.427 uA at
   ff_hot in the high range at 0.1 V (6.16 sigma to 10 uA), so the low side had the least
   room. Moving MNcopy into the core beside MNfb lifted the ss_cold mean to 4.116 uA with a
   sigma of 0.338 uA (4.78 sigma) and left ff_hot at 6.17 sigma. The follower's sink was
   then degenerated 0.9 % more (five strips of 139.0 um instead of 137.74 um), which lowers
   Ib by about 1 % and lifts the nominal standing current from 4.07 to 4.26 uA at ss_cold
   and from 7.43 to 7.69 uA at ff_hot, to bring the two margins level. A first try at 2 %
   (140.6 um) overshot to 4.48 and 8.05 uA. The 200-sample figures of the final design are
   in the datasheet (``make yield``).

Mirror fed from an ideal source found a false operating point
   The mirror's own noise bench and the model's mirror run feed pgm from an ideal current
   source. At ss_cold and ff_hot the operating point of the mirror bench settled with pgm at
   -149 V or below and the diode's cascode off, a solution that only gmin holds; the bench's
   own check caught it and printed no figure. Starting the operating point with pgm 0.6 V
   and pdc 0.5 V below vdd (``.nodeset``) mended the bench, which then read 31.8 to
   32.0 fA/rtHz at the three corners. The model's mirror run used the same start, and in
   the sign-off run of 483542b on a clean clone the planted mirror-unit fault made it crash
   at ss_cold (pgm at -612 kV in the lit operating point), so that fault was not caught
   there. The real pgm sat 0.73 to 0.79 V below vdd. The model's mirror run now starts pgm
   and pdc where the core run's bench copy of the diode side sat with the lit copy current,
   and the fault then read a model gain of 90.4 to 91.3 A/A at the three corners.

The sleep cell's first netlist asked for lvt PMOS of 0.15 um
   The gate switch and the park switch of the first ``cells/sleep.spice`` were written as
   lvt PMOS with L = 0.15 um, and every pair bench stopped at once with "could not find a
   valid modelname", since the kit's lvt PMOS bins start at 0.35 um. The gate switch became
   two 10/0.35 fingers, which keep its pole with M1's gate near 100 MHz, and the park switch
   one 1/0.35 finger. The pair's loop margin at tt then read 88.5 to 95.7 degrees
   (``signoff sim signoff/photoamp.toml pair_loop --corner tt``).

The bypass hold of the first timer was too close to its 80 us floor
   The first timer charged 3.5 pF from a source sized for about 17 nA and held the bypass
   for 100 us at tt, not the 185 us that 17 nA and a trip at mid-supply would give, and a
   fast corner would have come close to 80 us. The source became 0.42/8 and the capacitor
   50 um a side (5 pF), and the hold then read 108 us at ff_hot, 165 us at tt and 241 us
   at ss_cold (``pair_wake`` bench).

The filter's distance at the bypass's opening read the wrong thing
   The wake bench first read the filter's distance from ng_copy where the bypass gate
   crossed half the supply, and got -3.2 to -6.7 mV at tt, while the record showed the
   filter within 2 uV of ng_copy just before: the reading held the gate's own charge
   coupled through the switch as it turned off. Read as the gate passes a tenth of the
   supply instead, it said 0.1 mV or less, but only because ng_copy, tied to both filters
   through their bypasses, had not settled either. What the filter's 235 us must still
   make up is its distance from ng_copy's awake operating point, and that is what the bench
   now prints: -0.13 mV at ff_hot with one channel waking and -0.93 mV with both. The same
   record showed the 4/0.5 bypass kicking the output another 0.6 % as it opened when both
   channels woke at ff_hot, so the bypass became one 1/0.35 finger, and that wake fell
   from 109 to 90 us.

A sleeping channel's gate switch leaked into park at ff_hot
   With the gate switch between pd and M1's gate drawn as two 10/0.35 lvt fingers, a
   sleeping channel drew 743 nA of its own at ff_hot (41 nA at tt), 594 nA of it through
   the gate pull-up: the switch's gate and g1 both sit at vdd, so it leaks with VGS = 0 into
   the parked pd. The pair's supply did not show it, since the park sink takes a fixed
   current and the leak only replaces part of the park diode's. The switch became one 10/0.5
   lvt device (a standard PMOS does not conduct with pd at 0.9 V at ss_cold), and the
   sleeping channel's own current at ff_hot fell to 174 nA (`pair_sleep` bench). The
   switch's pole with M1's 3.6 pF costs loop margin where the loop crosses over at 6 MHz:
   with 4.7 pF in the low range at ss_cold the pair's margin read 81.1 degrees, against 90.1
   before the sleep cell (the sign-off run of 57d5814).

The planted short hold was not caught while the wake bench gave no figure
   The first wake bench raised an error, and printed no figure, when the output still moved
   over the record's last 100 us. The planted fault that cuts the bypass hold to about 10 us
   did leave the output moving at 600 us, but the sign-off run of 8408c34 on a clean clone
   counts a fault as caught only when one of the row's items goes from pass to fail, and 12
   runs without a value are neither, so that run ended SIGNOFF FAIL on its faults (the spec
   check itself passed 83 of 83 rows). An output that has not settled by the record's end
   now reads as the record's 600 us, which the row's 200 us fails. The same fault then read
   600 us in every case at tt and a hold of 9.9 to 10.2 us.

The pair's blocks carried wire-load capacitors that LVS refuses
   The first LVS runs of select, park, replica, filter and sleep failed on their schematics'
   wire-load estimates, since netgen refuses ideal elements, as the core and mirror had before
   them. The capacitors inside each block left the schematics, where the extraction now
   brings the real wiring (61.4 fF on each of pd_a and pd_b inside select, for example). The
   runs between the blocks, which no block holds, became 20 fF estimates on pd_a, pd_b, park,
   ng_copy, nbias_a and nbias_b in `cells/pair.spice`.

The replica's ng against the reference's schematic moved with the corner
   With the extracted replica against the reference's schematic, ng sat -2.2 mV apart at
   ss_cold and +2.3 mV at ff_hot (0.6 uV at tt), which the first 2 mV limit of the replica's
   row failed. No drawing fault: the kit scales each corner's threshold shift by a device's
   total width, and the schematic writes the reference's K device as one 48 um device while
   any extraction gives six 8 um fingers. The replica's extraction against the reference's
   extraction read 0.25 uV at every corner. The row on the replica alone therefore holds
   +-4 mV, within which a unit's current stays within 1 % (0.17 to 0.23 % a mV), and in the
   channel's configuration both blocks are extracted.

The park configuration could not reuse the pair's park bench
   `benches/pair_park.spice` includes `cells/pair.spice` alone, which relies on the
   configuration to bring every other block; with park the only block listed, ngspice
   stopped on the pair's park instance. The park configuration has its own deck,
   `benches/park_offset.spice`, which includes every other block's schematic and prints the
   park node less whichever channel input is further from it.

The planted short hold stopped reaching the simulation once the sleep cell was drawn
   The first short-hold fault was a patch to ``cells/sleep.spice``. Once the channel's
   configuration simulated the sleep cell from its extraction, that patch changed nothing the
   runs saw, and the sign-off run of debf35c on a clean clone ended SIGNOFF FAIL on its
   faults with every item of ``pair_wake`` still met. The fault is now the same slip in
   ``layout/sleep.py`` (the timer capacitor drawn 12 um a side), rebuilt with ``make
   layout``, as the reference's start-up fault became when the reference was drawn. On the
   extraction it holds the bypass for 11.2 us at tt and reads 600 us in every wake case.

The pair's follower loop falls short of its phase margin at ss_cold
   The sleep cell's pass device from the follower's output xf to x (``xfollow``, gate on
   sleep_n, so at vdd while the channel is awake) sits between xf, where Cx compensates the
   follower's loop, and the gates of MNfb and MNcopy. With full-scale light x sits high, so
   on the lowest supply at ss_cold the device, its threshold raised by its source-to-body
   bias, has little gate drive to spare, and its channel resistance with the two gates puts
   a pole inside the loop. A probe of core A's follower loop at xf (voltage and current
   injection, every block extracted, outside the project's benches) read under 50 degrees
   at ss_cold with full-scale light, with 4.7 and 70 pF and in both ranges; at zero light,
   and at tt and ff_hot, the margin held. The schematic netlists fell short alike, so the
   cause is the topology, not the extraction. No project run had shown it: ``fvf_loop``
   opens the single channel's follower loop, which has no sleep cell, and ``pair_loop``
   opens only each channel's transimpedance loop. Trial netlists with the device made ten
   times as wide, or shorted, kept the margin, but neither is built. Not fixed: the rows
   ``pair_fvf_phase_margin_a`` and ``_b`` stand in the configuration with no bench yet and
   are open in ``signoff/pending``.
