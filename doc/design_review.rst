Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
requirements and the plan, and a second review of the plan added R12 and R13. A third
round read the first cut and the plan of the drawn core and the model, and added R14 to
R20, a fourth read the plan of the channel pair and added R21 to R25, and a fifth read
the plan of the sleep mode and added R26 to R30. Each of these findings was worked by hand
as a concrete case, so the figures in the failing cases are hand calculations on the plan,
not simulations. R31 was found later, by a simulation of the built pair. The table keeps
the case, how bad it was, what we changed, and the run that now covers it. Bench and row names are those of
``signoff/photoamp.toml`` and of the drawn blocks' ``signoff/bias.toml``, ``core.toml`` and
``mirror.toml``, and every covering run is part of
``make test`` unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - pfet_01v8 needs about 1.1 V of VSG at 40 uA. With it the input sits near 0.47 V at
       ss_cold, the NMOS load drops into triode and the stage gain falls to about 22, so
       the trimmed gain reads about 95 at ss and 1.62 V.
     - high
     - M1, M2 and the reference's PMOS pair are pfet_01v8_lvt. The mirror's PMOS are lvt
       too, since pfet_01v8 needs 1.3 V at 2.5 uA.
     - ``gain_hi_27c`` at 1.62 V; the operating-point printout of every bench
       (``iref_ua``, ``im1_ua``)
   * - R2
     - The range switch was sized on the device that is off at the input's common mode;
       the conducting one at minimum size gives about 6 kOhm, 4.5 % of Rf1.
     - medium
     - Transmission gate sized for the lvt PMOS to conduct (80/0.35), Ron printed.
     - ``gain_lo`` at every corner; ``trim.switch_ohm``
   * - R3
     - Noise on nbias reaches M1's gate through the 20:1 load; unfiltered it adds about
       330 fA.
     - high
     - Loads and sink degenerated (gm*Rs about 4 to 6), nbias filtered with
       R*C^2 above 4e-15 Ohm*F^2, ramp benches wait five filter time constants.
     - ``noise`` at every corner, with the device breakdown at tt in the datasheet
   * - R4
     - The noise budget left out M2 and under-referred M1; tt would read about 262 fA and
       ff_hot about 294 fA.
     - medium
     - M2 budgeted as its own line; sink, shunt and mirror devices made long and
       degenerated after the first noise run (see ``doc/failures.rst``).
     - ``noise``; ``noise_stretch`` at tt
   * - R5
     - The low-range budget did not close (3.6 % against 3 %), and the low range feels the
       1/gm1 term three times as much.
     - medium
     - Rf1 is four units plus a 1.35 kOhm piece (about 1 % above Rf/3); Rf1 and Rf2 are
       built from one 33.3 kOhm unit.
     - ``gain_lo`` and ``gain_hi_temp`` at every corner
   * - R6
     - .noise takes a node voltage as its output; reading the stage output would leave out
       Rg, M2, the sink and the mirror.
     - medium
     - The noise bench senses the output source's current through a 1 V/A CCVS and uses
       the photodiode's current source as the input.
     - ``noise``, whose breakdown lists Rg, M2, the sink and the mirror
   * - R7
     - At a 0.45 % step, codes 1 to 30 reach only +6.3 % and -6.8 %.
     - medium
     - Step 0.55 %, made binary with each switch at 0.15 of its segment.
     - ``trim_covers`` at every corner, ``trim_covers_mismatch`` over 30 samples
   * - R8
     - "Half the final current" passes a dead reference, since half of its leakage is
       crossed during the ramp.
     - medium
     - The start-up time is taken against the settled value, and is the run length when
       that value is under 0.5 uA.
     - ``startup``; the planted fault ``tests/faults/no_startup.patch`` must fail it
   * - R9
     - A failed operating point silently becomes a transient one, and AC figures would
       come from an unbiased circuit.
     - medium
     - Every bench that starts from an operating point checks Iref and I(M1) against 50 to
       150 % of design and prints no figure otherwise.
     - ``benches/opcheck.ctl`` in every AC bench; ``tests/test_measurements.py``
   * - R10
     - A configuration of kind models runs no DRC, LVS or extraction, so a drawn core
       with a short would pass.
     - medium
     - The drawn core gets a configuration of kind analog and its layout key in the models
       configuration.
     - ``signoff/core.toml``: drc (KLayout and Magic), lvs and pex of the core; the planted
       fault ``tests/faults/layout_dropped_via.patch`` must fail its lvs
   * - R11
     - "Rb" named both the reference resistor and two thirds of Rf.
     - low
     - Rref for the reference; Rf1 and Rf2 for the feedback segments.
     - netlists
   * - R12
     - Standing current was judged at code 16, but the part runs at its trimmed code. At
       ss_cold with a mirror 7 % high the trim picks code 29, Rg grows 7 % and the output
       falls from 3.35 to 2.4 uA, below 2.5 uA.
     - medium
     - The standing bench first finds the trim code for the same corner and mismatch
       sample, then measures from a supply ramp at that code.
     - ``standing`` and ``standing_mismatch``; own row ``standing_mismatch_ss_cold``
       (30 samples at ss_cold, low range, output at 0.5 V)
   * - R13
     - The follower's phase margin was measured at an unstated photocurrent. Its loop gain
       rises with Ifb, from 0.8 uA at zero light to 2.5 uA at full scale.
     - medium
     - ``fvf_loop`` runs at zero and at full-scale photocurrent (100 nA high range,
       300 nA low range) and prints the lower margin.
     - ``fvf_phase_margin`` at every corner, both diode sizes and both ranges; own rows
       ``fvf_phase_margin_dark`` and ``fvf_phase_margin_full_scale``
   * - R14
     - A fault inside one block moves the model and the transistors alike. With a mirror
       output one unit short the trim picks code 0, both read about 90 A/A and
       ``model_agreement`` still passes.
     - medium
     - The model bench also prints the model's own trimmed gain, held to 98 to 102 A/A by a
       project row that the planted circuit fault must fail. The layout fault is built with
       ``make layout``.
     - Own row ``model_gain`` at every corner, from the ``model`` bench; the planted fault
       ``tests/faults/mirror_unit_short.patch`` must fail it. In the sign-off run of
       2aa5dfa it read 90.21 to 90.88 A/A over the corners; by hand on a patched copy at tt
       (``signoff sim signoff/photoamp.toml model --corner tt``, before the pcasc mend) the
       trim picked code 0, the model read 90.8 A/A and the transistors 91.1 A/A, 0.32 %
       apart, so ``model_agreement`` alone would have passed. The layout fault fails lvs of
       the core.
   * - R15
     - MNfb's current read as a voltage over a nominal 80 kOhm is 10.8 % low at ss_cold and
       13.6 % high at ff_hot, so ``model_agreement`` would fail on a correct design.
     - medium
     - Block currents are read at ports or through bench copies of MNcopy and MNfb. The
       core run senses the drain current of a copy of MNcopy on x, the mirror run drives x
       with a copy of MNfb from a current source, and each copy's own noise is taken out of
       its run. The fitting code (``photoamp/fit.py``) has known-answer tests.
     - ``model_agreement`` and the own rows ``model_gain``, ``model_bandwidth``,
       ``model_standing`` and ``model_noise`` at every corner; ``tests/test_fit.py`` and
       ``tests/test_model.py``
   * - R16
     - A configuration that lists only the core writes only the core into the run, so a noise
       deck of the whole channel finds no ``bias`` or ``mirror``.
     - medium
     - ``benches/noise.spice`` includes the bias, core and mirror schematics itself. signoff
       keeps the unlisted ones and swaps the listed core for its extraction.
     - ``noise`` of ``signoff/core.toml`` at every corner
   * - R17
     - A budget of one trim step on the trimmed gain cannot fail, since the trim search reruns
       on the extraction and lands within 0.28 % whatever the layout adds.
     - low
     - The extraction budget is on the untrimmed gain at code 16 (under 0.55 %), with 3 kHz
       of bandwidth and 5 fA/rtHz of noise, from a schematic run and the extracted run.
       Since the reference and the mirror were drawn too, the comparison is of the whole
       channel (all three blocks extracted against all three schematics), with the standing
       current and the start-up time printed beside the budgeted figures.
     - The extraction table of ``doc/datasheet.md``, written by ``make datasheet`` from
       ``signoff sim --schematic`` and the sign-off run; not part of ``make test``
   * - R18
     - The model is linear by construction, so a linearity record on it shows a straight
       line whatever the transistors do.
     - low
     - Linearity and the noise spectrum run on transistors; the model carries the long
       Doppler-like record and the noise first moment. The model's noise parameters come
       from the block runs' ``.noise``, not from the channel's.
     - Own rows ``nonlinearity_high``, ``nonlinearity_low`` (at most 1 % of span) and
       ``noise_band`` (at most 59.98 pA over 20 Hz to 40 kHz) at every corner, from the
       ``linearity`` and ``noise_spectrum`` benches, with printed slopes and spectrum points;
       the Doppler record and noise first moment by ``make doppler`` into the datasheet
       (not part of ``make test``)
   * - R19
     - A range change drove the switch gates rail to rail in about a nanosecond. The output
       spiked by 1.9 and 3.1 uA at tt and by 4.1 and 10 uA at ff_hot, above full scale.
     - medium
     - Each switch gate is driven by a current-starved inverter at about 13 nA into 128 fF
       plus the gate, so it ramps over 15 to 40 us.
     - Own rows ``range_spike_up``, ``range_spike_down``, ``range_settle_up``,
       ``range_settle_down`` and ``range_step`` at every corner; the planted fault
       ``tests/faults/range_pmos_on_lo.patch`` must fail ``range_step``
   * - R20
     - At power-up the stage stays dead for about 100 us while nbias charges through
       4 MOhm, pd rises above vdd, and the output settles only about 1.7 ms after the ramp.
     - low
     - No change to the circuit, since the 50 to 300 nA junction current is harmless. The
       datasheet states the power-up settling time.
     - ``powerup`` bench at every corner, in the datasheet's power-up table (``make
       datasheet``; not part of ``make test``)
   * - R21
     - With one nbias line for both channels, A's load (160/8, Cgd about 0.26 pF) puts A's
       stage output on nbias and B reads it back through its load and sink; a trial of two
       channels gave -61.4 dB at 40 kHz at ss_cold before any rail was shared.
     - high
     - Each channel has a 4 MOhm / 59 pF nbias filter of its own (``cells/filter.spice``),
       hung from a copy of the reference's K branch (``cells/replica.spice``), since on the
       reference's own ng the filters' charging current held the reference near 40 % of its
       current after the ramp (``doc/failures.rst``). Park stays on the reference's filtered
       nbias; pcasc and pfc, which drive lvt gates only, stay shared.
     - Own rows ``pair_crosstalk_ab`` and ``pair_crosstalk_ba`` at every corner, 20 Hz to
       40 kHz with vdd and vss each shared through 2 Ohm; own row ``pair_startup`` at every
       corner with the three filters charging
   * - R22
     - Moving a parked diode into A steps pd_a by the park offset; A's loop swings its stage
       output about 29 times that, drives its load into triode at ss_cold and pulls about
       3 pC from a shared nbias, so B's output would fall to zero for about a microsecond.
     - high
     - The split filters of R21. The select bench moves diodes with the gates switching in
       2 ns through 1 kOhm, as the register's flip-flops would.
     - Own rows ``pair_settle`` (settling within 1 % after each of eight moves: park to A and
       back, park to B and back, a swap of A's and B's diodes and back, B's diode to park
       leaving three lit diodes parked, and back) and ``pair_other_channel`` (the held
       channel's excursion) at every corner in both ranges, from the ``pair_settle`` bench;
       the peaks are printed (``pair_select_peak``)
   * - R23
     - The decode "B takes diode k when B names it and A does not" tests A's diode field,
       not whether A is enabled: with A disabled and still naming d0, B pointed at d0 reads
       only its standing current.
     - medium
     - B takes diode k when ``en_b && diode_b == k && !(en_a && diode_a == k)``
       (``rtl/select_reg.sv``). That word is one of the testbench's directed words, and
       every combination of both enables and both diode fields is decoded and checked.
     - Own row ``register_failures`` (failed checks of ``benches/select_reg_tb.sv``, from the
       ``logic`` bench), and the planted slip ``tests/faults/register_blocking_shift.patch``,
       which must raise that count
   * - R24
     - With the decode after the applied word's flip-flops in plain logic, a two-bit change of
       A's diode field can briefly take B's diode while the gates settle; and sdo echoed the
       shift chain, not the word applied.
     - low
     - The twelve switch gates are flip-flops loaded from the decoded chain on the rising
       edge of cs_n, with the fields of the word. The chain moves only while cs_n is low and
       resets with the applied word, so between writes it holds the word applied, and sdo
       shifts that word out first during the next write.
     - Own row ``register_failures``: the testbench counts any gate that moves other than on
       a rising edge of cs_n or in reset, and compares every read-back with the word applied
       before, through two registers in a daisy chain too; own rows ``register_gain_a``,
       ``register_standing_b``, ``register_gain_b_swapped`` and
       ``register_standing_a_swapped`` (the ``pair_register`` bench), whose run gives no
       figure unless sdo read back each word on transistors
   * - R25
     - The switch's on-resistance budget said 500 Ohm keeps its noise under 10 fA/rtHz at
       10 kHz with 70 pF; it gives 12 fA/rtHz at 0 C.
     - low
     - Each switch to a channel is an lvt PMOS of 80/0.35 in eight fingers, for well under
       340 Ohm at ss_cold and 0 C with the anode at the input level.
     - Own rows ``pair_switch_a`` and ``pair_switch_b`` (at most 340 Ohm, from the switch's
       drop at 100 nA) and ``pair_noise_a``, ``pair_noise_b`` at every corner, from the
       ``pair_noise`` bench
   * - R26
     - At wake the load and sink gates take 3.6 to 4.2 pC from the 59 pF filter and
       ng_copy (about 60 mV). A bypass that a starved inverter merely ramps off lets go 4 to
       18 us after the edge, before the replica's diode (about 222 kOhm) has refilled the
       node in 14 to 28 us, and at ss_cold in the low range the output is still 4.4 % off at
       200 us.
     - high
     - ``cells/sleep.spice`` holds an lvt PMOS bypass across the filter resistor fully on
       while a timer (1/152 of the reference unit's current into 5 pF) ramps, and opens it when an
       inverter trips; the series switch to the core's nbias is an lvt PMOS too, each in
       its own well. The wake bench prints the hold and the filter's distance from ng_copy's awake level
       as the bypass starts to open.
     - Own rows ``pair_wake`` (at most 200 us) and ``pair_wake_hold`` (at least 80 us) at
       every corner, both ranges, one channel or both waking on one write (the
       ``pair_wake`` bench); the planted ``tests/faults/sleep_short_hold.patch`` (the timer's
       capacitor drawn 12 um a side, a hold of about 11 us) must fail ``pair_wake``
   * - R27
     - Asleep, M1 pulls pd to within about 0.1 V of VDD, so the sleeping channel's off lvt
       select switches have almost no gate drive and pass 68 to 96 nA into the other
       channel's diode at ff_hot.
     - high
     - A sleeping channel's input is held at the park level: its gate switch (lvt, 10/0.5)
       between pd and M1's gate opens, a standard PMOS pulls the gate to vdd, and a one-finger
       lvt switch ties pd to park. With pd parked, tia_out sits at the park level too and
       M2 would conduct into the pulled-down x, so the cell also lets the follower's output
       xf go while x is held low.
     - ``pair_neighbour_a`` and ``pair_neighbour_b`` (at most 1 uA, the ``pair_neighbour``
       bench) and ``pair_standing_a`` and ``pair_standing_b`` with the neighbour asleep (the
       ``pair_standing`` bench), at every corner in each range
   * - R28
     - A wake measured like the select moves (final level as the mean of the last 20 us
       before the next edge) cannot fail on the filter's 235 us tail.
     - medium
     - The final value is the awake word's own operating point in the same run, and an
       output that still spreads by more than a fifth of the band over the record's last
       100 us, or is still outside it there, reads as the record's 600 us, which fails the
       row (``photoamp/wake.py``, with its tests).
     - ``pair_wake``; the planted short hold leaves the output still moving at 600 us and
       must fail it
   * - R29
     - The pair asleep was budgeted at about 11 uA, leaving out the reference's pcasc and
       pfc branches and its start-up pull-up.
     - low
     - Held to 22 uA at every corner, about 14.5 uA at tt.
     - ``pair_sleep_supply`` (at most 22 uA, the ``pair_sleep`` bench) at every corner, which
       also prints each sleeping channel's own current for the datasheet
   * - R30
     - The pair had no standing-current row, though the replica adds a second K device and
       Rref to the mismatch.
     - low
     - Own rows at every corner (dark diode selected and none, 0.1 and 0.5 V, both ranges,
       the neighbour awake and asleep) and over the 30-sample run at ss_cold.
     - ``pair_standing_a`` and ``pair_standing_b`` at every corner, and
       ``pair_standing_mismatch_a`` and ``pair_standing_mismatch_b`` over the 30 samples at
       ss_cold (the ``pair_standing`` bench)
   * - R31
     - The sleep cell's xf-to-x pass device puts a pole inside each channel's follower loop,
       under 50 degrees at ss_cold with full-scale light.
     - high
     - None yet; unmet.
     - ``pair_fvf_phase_margin_a`` and ``_b``, open in ``signoff/pending``; no bench yet

The register's timing is judged by the ``flow`` bench's own rows (``register_setup_slow``,
``register_hold_slow``, ``register_setup_fast``, ``register_hold_fast``, ``register_route_drc``
and ``register_antenna``). Its chain is clocked by one edge of sclk, with no inverted
clock anywhere, so the source chip's corruption of a 0100 word (a hold miss between a clock
and its inverse) has no counterpart, and the fast corner's hold slack is the figure that
would show one.

Crossed corners
---------------

Before the corners were closed, the shortest benches of each block (start-up, both loop
margins, noise, bandwidth, trim, standing current and linearity) were run once at ten
crossings of the specification's ranges with ``make crossed``, which runs ``signoff sim
records/crossed.toml ... --corner NAME --samples 0`` on the extracted core.
``records/crossed.toml`` includes the channel's configuration and adds the corners below;
it lies outside ``signoff/``, so CI does not run it, and the locked corners are unchanged.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - ss_cold_high_vdd
     - ss
     - 1.98
     - 0
     - high
   * - ss_cold_low_rc
     - ss
     - 1.62
     - 0
     - low
   * - ss_hot
     - ss
     - 1.62
     - 70
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 70
     - low
   * - ff_hot_high_rc
     - ff
     - 1.98
     - 70
     - high
   * - ff_cold
     - ff
     - 1.98
     - 0
     - low
   * - sf_cold, sf_hot
     - sf
     - 1.8
     - 0 and 70
     - typical
   * - fs_cold, fs_hot
     - fs
     - 1.8
     - 0 and 70
     - typical

The first run found the mirror's output PMOS out of saturation at full scale at fs_hot,
with the gain rising by 4.9 % from zero light to 100 nA (see ``doc/failures.rst``). The
pcasc line was mended, and the case is kept as the own row ``gain_hi_full_scale`` (trimmed
gain at 100 nA over 0 to 70 C at every locked corner). fs_hot and ff_hot_high_rc cannot be
reached from the locked corners with ``at`` conditions, so they stay listed here and in
``make crossed``.

After the mend, ``make crossed`` at commit 71b0d80 met every binding row at every crossed
corner. The extremes over the ten corners were:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
   * - ``gain_hi_27c`` (A/A)
     - 98 to 102
     - 99.06 (ss_cold_high_vdd at 1.62 V)
     - 100.0 (ff_cold at 1.98 V)
   * - ``gain_hi_temp`` (A/A)
     - 97 to 103
     - 98.97 (ss_hot, 0 C)
     - 100.0 (ff_cold)
   * - ``gain_hi_full_scale`` (A/A)
     - 97 to 103
     - 98.83 (ss_hot, 0 C)
     - 100.2 (ff_cold, 70 C)
   * - ``gain_lo`` (A/A)
     - 32.33 to 34.33
     - 33.04 (ss_hot)
     - 33.30 (ff_cold)
   * - ``trim_covers``
     - 1 to 30
     - 15
     - 16
   * - ``noise`` (fA/rtHz)
     - at most 300
     - 212.7 (ss_cold_high_vdd)
     - 267.9 (ff_hot_low_vdd)
   * - ``bandwidth`` (kHz)
     - at least 80
     - 92.49 (ff_hot_high_rc)
     - 162.3 (ss_cold_low_rc)
   * - ``tia_phase_margin`` (deg)
     - at least 50
     - 88.11 (ss_cold_low_rc, 4.7 pF, low range)
     - 102.3
   * - ``fvf_phase_margin`` (deg)
     - at least 50
     - 85.29 (ff_hot_low_vdd, 70 pF, high range)
     - 87.34
   * - ``standing`` (uA)
     - 2.5 to 10
     - 3.626 (ss_cold_high_vdd, low range, 0.5 V)
     - 7.69 (ff_hot_low_vdd, high range, 0.1 V)
   * - ``startup`` (us)
     - at most 20
     - 6.23 (ff_hot_high_rc)
     - 9.22 (fs_cold)
   * - ``nonlinearity_high`` and ``_low`` (%)
     - at most 1
     - 0.017 (ss_cold_low_rc)
     - 0.125 (ff_hot_high_rc)

Three stretch rows, which gate nothing, were missed. ``bandwidth_stretch`` (100 kHz)
read 98.24 kHz at ss_hot and 92.49 kHz at ff_hot_high_rc, where resistors and capacitors
are both high at 70 C, so Rf*Cf is at its largest; at ff the stage's lower loop gain takes
a further 6 %. ``noise_stretch`` (250 fA/rtHz, stated at tt only) read 267.9 fA/rtHz at
ff_hot_low_vdd, which is Rf's thermal noise at low resistance and 70 C, as at the locked
ff_hot.

After the reference and the mirror were drawn, MNcopy moved into the core and Cf1 and Cf2
were made 20 % smaller (see ``doc/failures.rst``), ``make crossed`` was run again at commit
dac8a2d, now with all three blocks extracted. Every binding row was met at every crossed
corner, and so was ``bandwidth_stretch``; the one row missed was ``noise_stretch``, as
before, at 267.9 fA/rtHz at ff_hot_low_vdd (the stretch is stated at tt only). The extremes
over the ten corners were:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
   * - ``gain_hi_27c`` (A/A)
     - 98 to 102
     - 99.36 (ff_hot_high_rc at 1.62 V)
     - 100.3 (ss_cold_low_rc at 1.98 V)
   * - ``gain_hi_temp`` (A/A)
     - 97 to 103
     - 99.39 (ss_hot, 0 C)
     - 100.1 (ff_cold, 0 C)
   * - ``gain_hi_full_scale`` (A/A)
     - 97 to 103
     - 99.25 (ss_hot, 0 C)
     - 100.3 (ff_cold, 70 C)
   * - ``gain_lo`` (A/A)
     - 32.33 to 34.33
     - 33.19 (sf_cold)
     - 33.34 (ff_cold)
   * - ``trim_covers``
     - 1 to 30
     - 14
     - 16
   * - ``noise`` (fA/rtHz)
     - at most 300
     - 212.8 (ss_cold_high_vdd)
     - 267.9 (ff_hot_low_vdd)
   * - ``bandwidth`` and ``bandwidth_stretch`` (kHz)
     - at least 80 and 100
     - 109.7 (ff_hot_high_rc)
     - 191.6 (ss_cold_low_rc)
   * - ``tia_phase_margin`` (deg)
     - at least 50
     - 88.31 (ss_cold_low_rc, 4.7 pF, low range)
     - 102.5
   * - ``fvf_phase_margin`` (deg)
     - at least 50
     - 86.51 (ff_cold, 70 pF, high range)
     - 88.32
   * - ``standing`` (uA)
     - 2.5 to 10
     - 3.975 (ss_cold_high_vdd, low range, 0.5 V)
     - 8.001 (ff_hot_low_vdd, high range, 0.1 V)
   * - ``startup`` (us)
     - at most 20
     - 6.89 (ss_cold_high_vdd)
     - 10.01 (ss_cold_low_rc)
   * - ``nonlinearity_high`` and ``_low`` (%)
     - at most 1
     - 0.015 (ss_cold_low_rc)
     - 0.100 (ff_hot_high_rc)


With the sleep mode in and the pair's own blocks drawn, ``make crossed`` ran once more at
commit 6bd7101 (``JOBS=6``), now with the pair's shortest benches too: ``pair_noise``,
``pair_bandwidth``, ``pair_loop`` (both channels' loops), ``pair_park``,
``pair_crosstalk`` and ``pair_wake``, with every block of the channel and of the pair
extracted. The channel's rows read as at dac8a2d, to the digits above, and the one row
missed was again ``noise_stretch`` at ff_hot_low_vdd. Every pair row was met at every
crossed corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Least
     - Greatest
   * - ``pair_noise_a`` and ``_b`` (fA/rtHz)
     - at most 300
     - 213.6 (ss_cold_high_vdd)
     - 268.7 (ff_hot_low_vdd)
   * - ``pair_switch_a`` and ``_b`` (Ohm)
     - at most 340
     - 55.6 (ff_cold)
     - 216.6 (ss_cold_low_rc)
   * - ``pair_bandwidth_a`` and ``_b`` (kHz)
     - at least 80
     - 110.8 (ff_hot_high_rc)
     - 194.9 (ss_cold_low_rc)
   * - ``pair_phase_margin_a`` and ``_b`` (deg)
     - at least 50
     - 76.06 (ss_cold_low_rc, 4.7 pF, low range)
     - 102.8 (fs_hot, 70 pF, high range)
   * - ``pair_crosstalk_ab`` and ``_ba`` (dB)
     - at most -60
     - -87.22 (ss_cold_low_rc)
     - -80.31 (fs_hot)
   * - ``pair_park_a`` and ``_b`` (mV)
     - -50 to 50
     - -0.05 (ff_cold, none parked)
     - 27.48 (ss_hot, 1.2 uA parked)
   * - ``pair_wake`` (us)
     - at most 200
     - 41.0 (ff_hot_low_vdd, one channel, low range)
     - 115.8 (ss_hot, both channels, high range)
   * - ``pair_wake_hold`` (us)
     - at least 80
     - 94.3 (ff_hot_low_vdd)
     - 283.5 (ss_cold_high_vdd)

The least loop margin is with 4.7 pF in the low range, where the loop crosses over highest
(near 6 MHz at ss_cold in the pair_loop bench) and the sleep cell's gate switch costs the
most phase. The least hold is at the fast hot corner with the lower supply, 18 % above its
floor.
