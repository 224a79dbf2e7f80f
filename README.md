# hoop-photoamp

hoop-photoamp is the photocurrent channel of a laser Doppler blood-perfusion probe, at
transistor level on SKY130 with the 1.8 V devices. It turns a photodiode's current into an
output current with a trimmed AC gain of 100 A/A (33.3 A/A in the low range), adds under
300 fA/rtHz of input noise at 10 kHz in the high range, and passes at least 80 kHz. It runs
from 1.62 to 1.98 V and 0 to 70 C. The output carries the AC gain, the DC photocurrent times
the same gain, and a standing current of about 5 uA, into a node held between 0.1 and 0.5 V.
Its three blocks, the reference, the core (transimpedance stage, follower and trim array)
and the output mirror, are drawn, and every figure of the channel is simulated with their
extracted layouts. A Verilog-A model of the whole channel, fitted at each corner from block
runs, carries the records that are too long for transistors. A channel pair, two of these
channels on one reference with four photodiode inputs switched to either channel or to a
park node, is the second view of the IP (see "Channel pair" below). Its switches, ranges and
trim codes are set by a diode-select register in SystemVerilog, taken through the OpenROAD
flow on sky130hd and run against the pair's transistors under ngspice's d_cosim (see
"Diode-select register").

```
            vdd
             |
        photodiode 4.7..70 pF                 trim4..trim0
             | pd                                  |
   +---------+---------+  tia_out  +--------------+-----+         +------------------+
   | transimpedance    |---------->| flipped voltage    |  icopy  | cascoded PMOS    |---> iout
   | M1, Rf = 400k     |           | follower M2, Rg,   |-------->| mirror 1:6       |   (0.1..0.5 V)
   | lo: Rf2 shorted   |           | MNfb and its 1:1   |         |                  |
   |                   |           | copy MNcopy        |         |                  |
   +---------+---------+           +---------+----------+         +--------+---------+
             | nbias                         | nbias, pfc                  | pcasc
   +---------+-------------------------------+-----------------------------+---------+
   | constant-gm reference: lvt beta multiplier (K = 3, Rref = 34k), start-up,       |
   | filtered nbias, cascode gate lines                                                |
   +-----------------------------------------------------------------------------------+
      bias, core and mirror: each drawn by its own script (layout/bias.py, core.py, mirror.py),
      DRC and LVS clean, and simulated from its extraction
```

## Results

<!-- results: written by tools/datasheet.py -->
From `signoff run signoff/photoamp.toml` at commit 629df13 on 2026-12-20, which ended `SIGNOFF PASS photoamp: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. Every block of the channel and of the pair is simulated from its drawn layout, extracted by Magic with wiring capacitance, so every row is judged on the extraction. Worst is the value with the least margin over the row's corners, conditions and samples.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trimmed gain at 10 kHz and 50 nA, high range, 70 pF, at 27 C at every process and supply corner | at least 98, at most 102 | 99.519 | A/A | ss_cold temp=27 vdd=1.62 | 99.519 | 100.12 | met |
| trimmed gain at 10 kHz and 50 nA, high range, 70 pF, over 0 to 70 C | at least 97, at most 103 | 99.387 | A/A | ss_cold temp=0 | 99.387 | 100.11 | met |
| low-range gain at 10 kHz with the high range's trim code, 33.33 A/A within 3% | at least 32.33, at most 34.33 | 33.122 | A/A | ss_cold | 33.122 | 33.305 | met |
| chosen trim code stays inside the 5-bit range, so the range covers the untrimmed error | at least 1, at most 30 | 15 |  | tt | 15 | 15 | met |
| chosen trim code over the fixed-seed mismatch run | at least 1, at most 30 | 13 |  | tt sample 4 | 13 | 17 | met |
| gain at 10 kHz before trim (mid-scale code), printed for the datasheet | no limit | 99.382 | A/A | tt | 98.821 | 99.424 | measured (stretch) |
| input-referred noise at 10 kHz and 100 nA, high range, 70 pF, diode shot noise excluded | at most 300 | 267.22 | fA/rtHz | ff_hot | 213.71 | 267.22 | met |
| noise_stretch | at most 250 | 235.26 | fA/rtHz | tt | 235.26 | 235.26 | met (stretch) |
| -3 dB frequency of the output current, high range, 70 pF | at least 80 | 123.14 | kHz | ss_cold | 123.14 | 167.28 | met |
| bandwidth_stretch | at least 100 | 123.14 | kHz | ss_cold | 123.14 | 167.28 | met (stretch) |
| phase margin of the transimpedance loop, 4.7 and 70 pF, both ranges | at least 50 | 88.715 | deg | ff_hot cpd=4.7p lowrange=1 | 88.715 | 98.604 | met |
| phase margin of the flipped voltage follower's local loop, 4.7 and 70 pF, both ranges | at least 50 | 86.759 | deg | ff_hot cpd=70p lowrange=0 | 86.759 | 88.036 | met |
| output current at zero photocurrent, both ranges, output at 0.1 and 0.5 V | at least 2.5, at most 10 | 4.2634 | uA | ss_cold lowrange=1 vout=0.5 | 4.2634 | 7.6947 | met |
| standing output current over the fixed-seed mismatch run | at least 2.5, at most 10 | 4.7977 | uA | tt lowrange=1 vout=0.5 sample 23 | 4.7977 | 6.2126 | met |
| supply current, output included, at full-scale photocurrent in each range | at most 150 | 74.028 | uA | tt lowrange=0 | 74.006 | 74.028 | met |
| time from the start of a 10 us supply ramp until the reference current first exceeds half its settled value; the run length if it settles under 0.5 uA | at most 20 | 9.6953 | us | ss_cold | 6.3632 | 9.6953 | met |
| whole channel in transient from power-up, 50 nA DC and 10 kHz signal, mid-scale trim code | at least 95, at most 105 | 99.671 | A/A | tt | 99.671 | 99.671 | met |
| whole channel in transient from power-up at every corner, mid-scale trim code | at least 90, at most 110 | 99.229 | A/A | ss_cold | 99.229 | 99.671 | met |
| Verilog-A model's trimmed gain at 10 kHz against the transistors at the same corner | at most 2 | 0.02024 | % | ss_cold | 0.006699 | 0.02024 | met |
| the model's own trimmed gain at 10 kHz, so that a fault inside one block, which moves the model and the transistors alike, still fails | at least 98, at most 102 | 99.407 | A/A | ss_cold | 99.407 | 100.02 | met |
| the model's -3 dB frequency against the transistors', at 50 nA, high range, trimmed code | at most 10 | 1.157 | % | ss_cold | 0.4195 | 1.157 | met |
| the model's standing current at zero light against the transistors', output at 0.3 V | at most 10 | 0.1554 | % | ss_cold | 0.05867 | 0.1554 | met |
| the model's input-referred noise at 10 kHz and 50 nA against the transistors' | at most 10 | 0.4056 | % | ff_hot | 0.07999 | 0.4056 | met |
| standing current at the trimmed code of each mismatch sample at ss_cold, low range, output at 0.5 V | at least 2.5, at most 10 | 3.6098 | uA | ss_cold lowrange=1 vout=0.5 sample 23 | 3.6098 | 4.8846 | met |
| trimmed gain at 10 kHz and 100 nA (full scale), high range, 70 pF, over 0 to 70 C | at least 97, at most 103 | 99.246 | A/A | ss_cold temp=0 | 99.246 | 100.26 | met |
| follower phase margin at full-scale photocurrent (100 nA high range, 300 nA low range) | at least 50 | 86.985 | deg | ff_hot cpd=70p lowrange=0 | 86.985 | 89.138 | met |
| follower phase margin at zero photocurrent | at least 50 | 86.759 | deg | ff_hot cpd=70p lowrange=0 | 86.759 | 88.036 | met |
| output excursion beyond the band between its settled levels after lo rises, 50 nA, 70 pF | at most 1 | 0.31653 | uA | ff_hot | 0.16664 | 0.31653 | met |
| output excursion beyond the band between its settled levels after lo falls, 50 nA, 70 pF | at most 1 | 0.032378 | uA | tt | 0.031471 | 0.032378 | met |
| time from the rising edge of lo until the output stays within 1% of its low-range level | at most 100 | 44.647 | us | tt | 35.417 | 44.647 | met |
| time from the falling edge of lo until the output stays within 1% of its high-range level | at most 100 | 34.848 | us | ff_hot | 18.029 | 34.848 | met |
| fall of the settled output when lo rises at 50 nA, mid-scale code: 50 nA times 100 less 33.3 A/A, within 10% | at least 3, at most 3.67 | 3.3215 | uA | ss_cold | 3.3215 | 3.3322 | met |
| largest deviation of the DC output from its best-fit line over 0 to 100 nA, high range, mid-scale code, in % of the fitted span (slope times 100 nA) | at most 1 | 0.11665 | % | ff_hot | 0.012837 | 0.11665 | met |
| largest deviation of the DC output from its best-fit line over 0 to 300 nA, low range, mid-scale code, in % of the fitted span (slope times 300 nA) | at most 1 | 0.11642 | % | ff_hot | 0.012045 | 0.11642 | met |
| slope of the best-fit line of the DC output over 0 to 100 nA, high range, mid-scale code, printed for the datasheet | no limit | 99.552 | A/A | tt | 99.076 | 99.552 | measured (stretch) |
| slope of the best-fit line of the DC output over 0 to 300 nA, low range, mid-scale code, printed for the datasheet | no limit | 33.145 | A/A | tt | 33.006 | 33.145 | measured (stretch) |
| input-referred noise integrated over 20 Hz to 40 kHz at 100 nA, high range, 70 pF, diode shot noise excluded, against 300 fA/rtHz over the band | at most 59.98 | 55.697 | pA | ff_hot | 45.054 | 55.697 | met |
| input-referred noise density at 10 Hz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 1264.4 | fA/rtHz | tt | 1147.8 | 1429 | measured (stretch) |
| input-referred noise density at 100 Hz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 515.4 | fA/rtHz | tt | 467.46 | 583.62 | measured (stretch) |
| input-referred noise density at 1 kHz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 274.98 | fA/rtHz | tt | 249.17 | 313.21 | measured (stretch) |
| input-referred noise density at 10 kHz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 235.26 | fA/rtHz | tt | 213.71 | 267.22 | measured (stretch) |
| input-referred noise density at 100 kHz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 358.05 | fA/rtHz | tt | 343.54 | 384.07 | measured (stretch) |
| input-referred noise density at 1 MHz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 2885.5 | fA/rtHz | tt | 2871.2 | 3028.3 | measured (stretch) |

From `signoff run signoff/bias.toml` at commit 629df13 on 2026-12-20, which ended `SIGNOFF PASS bias: 5 passed; not applicable: lef, rebuilt, goals, faults`: DRC (KLayout and Magic), LVS and extraction of the drawn reference, and its start-up time with the reference alone and the channel's gate loads.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time from the start of a 10 us supply ramp until Iref first exceeds half its value at the end of the run, the reference alone with the channel's gate loads | at most 20 | 10.029 | us | ss_cold | 6.8757 | 10.029 | met |

From `signoff run signoff/core.toml` at commit 629df13 on 2026-12-20, which ended `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals`: DRC (KLayout and Magic), LVS and extraction of the drawn core, and the noise row on the whole channel with the extracted core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise at 10 kHz and 100 nA, high range, 70 pF, diode shot noise excluded, from .noise on the extracted core | at most 300 | 267.28 | fA/rtHz | ff_hot | 213.65 | 267.28 | met |
| drawn area of the core, against its 250 x 250 um budget | at most 62500 | 47369 | um2 | the bounding box of core | 47369 | 47369 | met (stretch) |

From `signoff run signoff/mirror.toml` at commit 629df13 on 2026-12-20, which ended `SIGNOFF PASS mirror: 6 passed; not applicable: lef, rebuilt, goals`: DRC (KLayout and Magic), LVS and extraction of the drawn mirror, and its output noise at 10 kHz referred to the channel's input.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| mirror's output noise at 10 kHz and 1.7 uA of copy current, output at 0.3 V, referred to the channel input through its gain of 100 A/A, against the sink and mirror budget | at most 50 | 31.963 | fA/rtHz | ss_cold | 31.791 | 31.963 | met |

From `signoff run signoff/select.toml` at commit 629df13 on 2026-12-20, which ended `SIGNOFF PASS select: 6 passed; not applicable: lef, rebuilt, goals`: DRC (KLayout and Magic), LVS and extraction of the drawn select block, and the on-resistance of d0's switches to both channels at 100 nA.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| on-resistance of the switch from d0 to pd_a at 100 nA, diodes held at 0.9 V, gate at vss | at most 340 | 256.21 | Ohm | ss_cold | 147.31 | 256.21 | met |

From `signoff run signoff/park.toml` at commit 629df13 on 2026-12-20, which ended `SIGNOFF PASS park: 5 passed; not applicable: lef, rebuilt, goals, faults`: DRC (KLayout and Magic), LVS and extraction of the drawn park node, and its offset from both channel inputs with 0 and 1.2 uA parked.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| park node less the channel input further from it, every diode parked, 0 and 1.2 uA in all, the pair's other blocks as schematics | at least -50, at most 50 | 26.343 | mV | ss_cold parked=1.2e-06 | -0.65276 | 26.343 | met |

From `signoff run signoff/replica.toml` at commit 629df13 on 2026-12-20, which ended `SIGNOFF PASS replica: 5 passed; not applicable: lef, rebuilt, goals, faults`: DRC (KLayout and Magic), LVS and extraction of the drawn replica, and its ng against the reference's.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| replica's ng less the reference's, on the reference's pg; a unit's current moves about 0.2 % per mV of gate, so 4 mV keeps the channel loads and sinks within 1 % of the reference's units | at least -4, at most 4 | 2.2709 | mV | ff_hot | -2.1965 | 2.2709 | met |

From `signoff run signoff/filter.toml` at commit 629df13 on 2026-12-20, which ended `SIGNOFF PASS filter: 5 passed; not applicable: lef, rebuilt, goals, faults`: DRC (KLayout and Magic), LVS and extraction of the drawn nbias filter of one channel, and its time constant.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time constant of the filter alone, from its -3 dB frequency with ng at the reference's level: long enough to filter nbias, short enough to settle in the 2 ms that benches wait after a supply ramp | at least 180, at most 300 | 264.74 | us | ss_cold | 220.64 | 264.74 | met |

From `signoff run signoff/sleep.toml` at commit 629df13 on 2026-12-20, which ended `SIGNOFF PASS sleep: 5 passed; not applicable: lef, rebuilt, goals, faults`: DRC (KLayout and Magic), LVS and extraction of the drawn sleep cell, and how long it holds the filter bypass on after a wake.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| time for which the filter bypass stays fully on after the sleep pin falls, the cell alone on the reference's pg, so that the replica refills the filter after a wake | at least 80 | 110.29 | us | ff_hot | 110.29 | 245.69 | met |
<!-- end of results -->

`doc/datasheet.md` has the frequency response, the noise spectrum, the linearity, the noise
at 10 kHz by block, the trim table, the extraction budget, the power-up settling, the range
change, the model's parameters at each corner beside the transistors, and the Doppler record
through the model. Open items, with their reasons, are in `signoff/pending`, which holds the
pair's follower-loop phase margin (see "Known limits of this cut"). `doc/design_review.rst`
also records the crossed-corner runs.

## Commands

| command | what it does |
|---|---|
| `make` | the main job: draws the three blocks, compiles the model and the register, then runs the whole channel at tt from power-up (chain, standing and supply benches) and the channel pair at tt (both trimmed gains and their match, every select change, supply current, a channel's wake, and the pair routed by its register under d_cosim) |
| `make test` | draws the blocks, runs the pytest tests, then `signoff run` whole on every configuration in `signoff/` (the eight drawn blocks' own, in alphabetical order with `photoamp.toml` among them), then prints the open items; `.ci/run` calls it after installing what it needs |
| `make layout` | draws the reference, the core, the mirror and the pair's select, park, replica, filter and sleep blocks into `build/gds/` (never committed) |
| `make model` | compiles `model/photoamp.va` with OpenVAF into `build/photoamp.osdi`, which every sign-off run loads |
| `make rtl` | compiles the register and its d_cosim wrapper with Icarus into `build/rtl/select_reg_cosim.vvp`, which the pair_register bench loads, and runs the flow's synthesis step alone into `build/flow/` and compiles its gate-level netlist with the same wrapper into `build/rtl/select_reg_gates.vvp`, which the pair_register_gates bench loads |
| `make datasheet` | after `make test`: the datasheet curves, the schematic runs for the extraction table, the power-up runs and the Doppler record, then `doc/datasheet.md`, its plots, the blocks' and the register's layout plots and the results above |
| `make doppler` | the Doppler-like record and the noise first moment through the model fitted by the last `make test` (about a minute; not in CI) |
| `make crossed` | the shortest benches of the channel and of the pair at the crossed corners of `records/crossed.toml` (not in CI; `JOBS=N` sets the cores, 2 by default) |
| `make yield` | the standing current over 200 fixed-seed mismatch samples at ss_cold and ff_hot, each at its own trimmed code, into `records/standing_yield.toml`, which the datasheet reads (about 100 CPU-minutes; not in CI; `JOBS=N` sets the cores) |

`.ci/run` runs `make` on the clean checkout before `make test`, so a step that the main job
needs and does not build fails CI. On a clean clone of 629df13 with 8 cores and an empty
HOME, `.ci/run` took 22 min 48 s and 116 CPU-minutes, with every block of the channel and
of the pair drawn and extracted. The channel's configuration took 754 s in its spec check
and 300 s in its five faults. The eight drawn blocks' own configurations took under a
minute each, and the five of the pair about a minute together by the check times that
signoff printed. A second clean-clone run, of 8f1d657 (the same circuits, with the review's
changes to benches and scripts), took 24 min 31 s and 135 CPU-minutes, with a spec check of
895 s and faults of 295 s, so CI sits within two minutes of its 25-minute aim and runs of
one tree spread by about as much. At 0f0bbc7, with the sleep mode in and the pair's blocks still schematics,
CI took 20 min 42 s and 110 CPU-minutes (spec check 855 s on a machine that was running
other jobs too, faults 168 s). So the extraction of the pair's blocks added no time that
the spec check shows, and the 2 min 6 s more come from the five new configurations and
from the short-hold fault, which now redraws the layout and runs the wake bench on its
extraction at every corner. At 57d5814, before the sleep mode, CI took 16 min 09 s and 81
CPU-minutes. At ccbf8c0, when the trim search still swept all 32 codes, it took 29 min 41 s
and 188 CPU-minutes: there the 64-point sweep took about 20 s of a standing run's 23 s on
one thread, because every point of a DC sweep of this circuit falls back to gmin stepping
(about 340 Newton iterations a point), and the search now solves ten or twelve points
instead.

The project needs `signoff`, the sign-off command on this machine's PATH, ngspice 45,
OpenVAF (for the model), Magic and netgen (which signoff runs for DRC, LVS and extraction),
KLayout, the SKY130 kit (sky130A) under `$PDK_ROOT`, Icarus Verilog (`iverilog`, `vvp`,
and the `ivlng` co-simulation library that ngspice's d_cosim loads), Yosys with its built-in
`read_slang`, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, and Python 3.11
with pytest, numpy and the klayout module (`make datasheet` also installs matplotlib).
`.ci/run` installs the Python packages and stops with a message when a tool, the kit or
the flow is missing. The last line of `signoff run` is its verdict, and only
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list.

## How it works

Every DC level hangs from vdd. The input node sits one source-gate voltage of M1 below vdd,
so the stage output is `vdd - VSG1 - Iph*Rf`. The follower M2 lifts that by its own VSG2 to
node s, and Rg from vdd to s carries `(VSG1 - VSG2 + Iph*Rf)/Rg`. M2's current is held at
Ib by the follower's sink, so the shunt MNfb takes the rest. Its 1:1 copy MNcopy, drawn
beside it in one crossed group, hands that current to the mirror, which copies it to the
output six times. The gain is `6*Rf/Rg`, a resistor ratio times a mirror ratio.

M1 runs at the current density of the reference's unit PMOS and M2 at that of its K device,
with equal L, so `VSG1 - VSG2` is the reference's own `Iref*Rref`. The standing current is
then `6*(Iref*Rref/Rg - Ib)`, with no supply term and no absolute threshold in it. With
Iref near 2.2 uA and Ib = Iref it is designed for about 5 uA at tt; the measured figures
are in the results above.

The technique follows Nieland et al., "Design of an integrated photo detector circuit for
laser Doppler blood flow monitoring" (University of Twente): a resistive transimpedance
front end whose noise is set by one 400 kOhm feedback resistor, with every later stage
sized to stay below it.

A few choices that a reader may not expect:

- M1, M2, the reference pair and the mirror's PMOS are pfet_01v8_lvt, since pfet_01v8 needs
  more than 1.1 V of VSG at these currents.
- The beta multiplier uses K = 3 on 16/2 units. At L = 2 um the lvt device sits in moderate
  inversion, and K = 4 would run Iref at 3.5 uA on 34 kOhm.
- The NMOS current unit is 8/8 on 160 kOhm. The load (20 units), the sink and the bias lines
  are copies of it, degenerated so that their flicker noise stays off the signal.
- M2 has a cascode whose gate line (pfc) sits a replica VSG below `vdd - Iref*182k`. It
  lifts the follower's loop gain from about 20 to over 100.
- nbias is filtered by 4 MOhm into 59 pF (235 us), so benches that start from a supply ramp
  wait 2 ms.
- `core` has two pairs of ports that the top level joins (pd with g1, x with xf). The
  stability benches open the loops there with a Tian probe.
- The range switch's gates are ramped over 15 to 40 us by current-starved inverters at about
  13 nA (set by a pfet_01v8 whose gate sits at pfc) into 128 fF each. A fast edge would throw
  the switch's channel charge onto pd and the output above full scale.

### Pins

| pin | kind | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | analog in | photodiode anode; the cathode goes to vdd |
| iout | analog out | current into a node held at 0.1 to 0.5 V |
| lo | digital in | 1 selects the low range (the switch across Rf2) |
| trim4..trim0 | digital in | static code; a set bit adds its Rg segment, so a larger code gives a lower gain; 16 is nominal, one step is 0.55 % |

### Blocks

| block | file | contents |
|---|---|---|
| bias | `cells/bias.spice`, drawn by `layout/bias.py` | lvt beta multiplier (K = 3, Rref = 34 kOhm), start-up, nbias filter, pcasc and pfc gate lines; pg leaves the cell for the pair's copy of the K branch |
| core | `cells/core.spice`, drawn by `layout/core.py` | transimpedance stage (M1 40 fingers of 8/2, Rf1 + Rf2 = 400 kOhm in twelve strips, Cf1 and Cf2), range switch with its ramped gate drive, follower with cascode, MNfb and its copy MNcopy, Rg with its 5-bit trim |
| mirror | `cells/mirror.spice`, drawn by `layout/mirror.py` | the low-voltage cascoded PMOS 1:6 mirror, fed at pgm by MNcopy |
| photoamp | `cells/photoamp.spice` | the three blocks wired together |

## Channel pair

The pair measures at two source-detector distances at once. Four photodiodes share two
channels: each anode goes through its own lvt PMOS switch to channel A, to channel B or to a
park node, so a diode that no channel reads is held at the input level instead of floating
above vdd. Both channels are the single channel's core and mirror, on one reference, and a
channel that no diode needs can be put to sleep.

```
      d0      d1      d2      d3        photodiode anodes, cathodes at vdd, 4.7..70 pF each
       |       |       |       |
   +---+-------+-------+-------+---+         +------------------------------------+
   | select: per diode, lvt PMOS   |  park   | park: diode-connected M1 replica   |
   | switches to pd_a, pd_b, park  |-------->| over two nbias units               |
   +-------+---------------+-------+         +-----------------+------------------+
           | pd_a          | pd_b                              | nbias
   +-------+-------+ +-----+---------+       +-----------------+------------------+
   | core A        | | core B        |       | bias: reference, start-up, its own |
   | mirror A      | | mirror B      |<------| filter; pcasc and pfc for both     |
   +---+-------+---+ +---+-------+---+       +-----------------+------------------+
       |       ^ nbias_a |       ^ nbias_b                     | pg
       v       |         v       |                             |
    iout_a   sleep A  iout_b   sleep B        +----------------+-------------------+
             filter A         filter B        |                                    |
               ^                 ^            | replica: a copy of the K branch,   |
               +-----------------+------------| ng_copy                            |
                                              +------------------------------------+
```

| pin | kind | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared by both channels |
| d0..d3 | analog in | photodiode anodes; the cathodes go to vdd |
| iout_a, iout_b | analog out | each channel's output current into a node held at 0.1 to 0.5 V |
| lo_a, lo_b | digital in | 1 selects a channel's low range |
| trim_a4..trim_a0, trim_b4..trim_b0 | digital in | each channel's static gain code, as the single channel's |
| a0_n..a3_n, b0_n..b3_n, p0_n..p3_n | digital in | switch gates, active low: ak_n joins dk to A, bk_n to B, pk_n to park |
| sleep_a, sleep_b | digital in | 1 puts a channel to sleep; 0 wakes it |

Exactly one gate of each diode is low at a time, and no channel takes two diodes. The
diode-select register below sets the gates so. The pair's own benches drive the gates from
sources with the same rule (`benches/pair_pins.spice`), and the pair_register bench runs the
register itself against the pair.

| block | file | contents |
|---|---|---|
| select | `cells/select.spice`, drawn by `layout/select.py` | twelve lvt PMOS switches with their wells at vdd: 80/0.35 (eight fingers) to each channel, about 200 Ohm at ss_cold and 0 C, and 10/0.35 to park |
| park | `cells/park.spice`, drawn by `layout/park.py` | a diode-connected lvt PMOS at M1's current density (four 8/2 fingers at 4.4 uA) over two degenerated NMOS units on the reference's filtered nbias |
| replica | `cells/replica.spice`, drawn by `layout/replica.py` | a copy of the reference's K branch (the K device with its own Rref, and the NMOS diode), whose ng feeds the two channel filters |
| filter | `cells/filter.spice`, drawn by `layout/filter.py` | one channel's nbias filter, 4 MOhm into 59 pF like the reference's own |
| sleep | `cells/sleep.spice`, drawn by `layout/sleep.py` | one channel's sleep cell between its filter and its core: the series switch to the core's nbias with a pull-down behind it, the pass device from the follower's output xf to x with a pull-down on x, the input hold (gate switch, gate pull-up, park switch), and the filter bypass with its hold timer |
| pair | `cells/pair.spice` | the reference, park, replica, two filters, select, two sleep cells, two cores and two mirrors |

Each channel has an nbias filter of its own, so that one channel's load, whose gate sees its
stage output through Cgd, cannot move the other channel's bias. The filters hang from a copy
of the reference's K branch and not from the reference's ng itself. On ng, the three filters'
charging current after a supply ramp held the reference near 40 % of its current for about
20 us (`doc/failures.rst`). The copy carries the reference's current at the reference's own
VSG and VSD, so its ng sits within a microvolt of the reference's.

The park node sits one M1 VSG below vdd, as the channel inputs do, so a parked diode moves
into a channel with a step of a few tens of millivolts at most. That step charges 70 pF
through the stage's input, and the output leaves its new level by about 10 uA for about a
microsecond before it settles within 1 % in under 10 us.

### Sleep

A channel sleeps while its sleep pin is high, which the register sets from the `en` bit of
the channel's field: `en = 0` parks the channel's diodes and puts it to sleep on the same
rising edge of cs_n. The sleep cell then opens the series switch between the channel's
filter and its core's nbias and pulls the core side low, so the TIA load and the follower's
sink have no gate voltage. It holds x low and lets the follower's output xf go, so M2, MNfb
and MNcopy, and with them the mirror, carry no current. It also holds the input at the park
level: the switch between pd and M1's gate opens, a standard-threshold PMOS pulls the gate
to vdd, and a small lvt switch ties pd to park, so the sleeping channel's off select
switches keep their gate drive and do not leak into the other channel's diode. The
reference, the replica, both filters and park stay on, and the channel draws leakage only.

When the channel wakes, its load and sink gates take about 4 pC from the 59 pF filter,
some 60 mV, which the filter's own 4 MOhm would take 235 us to make up. A bypass across the
filter resistor is therefore held fully on after the wake, so that the replica's diode
refills the filter in a few tens of microseconds, and then opened. A timer sets the hold: a current of
1/152 of the reference unit's charges 5 pF until an inverter trips. The hold must stay over
80 us at every corner (the `pair_wake_hold` row below). While the channel sleeps the timer
is held at zero, so the bypass is on then too. The devices between the filter and the core
are lvt PMOS in wells of their own, since an NMOS at the nbias level does not conduct at
ss_cold. The wake, the sleep current and the other rows of the sleep mode are in the pair's
results below, and the datasheet has a section on them.

<!-- pair results: written by tools/datasheet.py -->
From the pair's rows of `signoff run signoff/photoamp.toml` at commit 629df13 on 2026-12-20 (the run above). Every block of the pair is extracted: the reference, both cores, both mirrors, select, park, the replica, both filters and both sleep cells. The wiring between the blocks is an estimate in `cells/pair.spice`, since the pair as a whole is not drawn.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| pair: channel A's trimmed gain through its select switch, 10 kHz, 50 nA, 70 pF, 27 C | at least 98, at most 102 | 99.528 | A/A | ss_cold temp=27 | 99.528 | 100.13 | met |
| pair: channel B's trimmed gain through its select switch, 10 kHz, 50 nA, 70 pF, 27 C | at least 98, at most 102 | 99.528 | A/A | ss_cold temp=27 | 99.528 | 100.13 | met |
| pair: difference of the two trimmed gains in % of their mean | at most 1 | 2.2311e-07 | % | ff_hot temp=27 | 1.5855e-07 | 2.2311e-07 | met |
| pair: gain match after each channel is trimmed, over the fixed-seed mismatch run | at most 1 | 0.47701 | % | tt temp=27 sample 23 | 0.0090112 | 0.47701 | met |
| pair: channel A's input-referred noise through its switch, 10 kHz, 100 nA, 70 pF, diode shot noise excluded | at most 300 | 267.8 | fA/rtHz | ff_hot | 215.69 | 267.8 | met |
| pair: channel B's input-referred noise through its switch, 10 kHz, 100 nA, 70 pF, diode shot noise excluded | at most 300 | 267.8 | fA/rtHz | ff_hot | 215.69 | 267.8 | met |
| pair: on-resistance of the switch from d0 to channel A at 100 nA; the budget is set at ss_cold and 0 C | at most 340 | 196.81 | Ohm | ss_cold | 57.591 | 196.81 | met |
| pair: on-resistance of the switch from d1 to channel B at 100 nA | at most 340 | 196.81 | Ohm | ss_cold | 57.591 | 196.81 | met |
| pair: channel A's -3 dB frequency through its switch, 50 nA, high range, 70 pF | at least 80 | 124.92 | kHz | ss_cold | 124.92 | 169.28 | met |
| pair: channel B's -3 dB frequency through its switch, 50 nA, high range, 70 pF | at least 80 | 124.92 | kHz | ss_cold | 124.92 | 169.28 | met |
| pair: phase margin of channel A's transimpedance loop with its switch, 4.7 and 70 pF, both ranges | at least 50 | 80.801 | deg | ss_cold cpd=4.7p lowrange=1 | 80.801 | 98.777 | met |
| pair: phase margin of channel B's transimpedance loop with its switch, 4.7 and 70 pF, both ranges | at least 50 | 80.801 | deg | ss_cold cpd=4.7p lowrange=1 | 80.801 | 98.777 | met |
| pair: largest ratio of B's output to A's over 20 Hz to 40 kHz with A's diode driven, vdd and vss each shared through 2 Ohm | at most -60 | -85.366 | dB | ff_hot | -85.559 | -85.366 | met |
| pair: largest ratio of A's output to B's over 20 Hz to 40 kHz with B's diode driven, vdd and vss each shared through 2 Ohm | at most -60 | -85.367 | dB | ff_hot | -85.562 | -85.367 | met |
| pair: park node less channel A's input, every diode parked, 0 and 1.2 uA in all | at least -50, at most 50 | 27.128 | mV | ss_cold parked=1.2e-06 | 0.005169 | 27.128 | met |
| pair: park node less channel B's input, every diode parked, 0 and 1.2 uA in all | at least -50, at most 50 | 27.128 | mV | ss_cold parked=1.2e-06 | 0.0051689 | 27.128 | met |
| pair: longest time to settle within 1 % of the new level after the switch gates change, over eight moves (park to channel, channel to channel, both ways, and past three lit parked diodes) | at most 100 | 7.2961 | us | ss_cold lowrange=1 | 3.7546 | 7.2961 | met |
| pair: largest excursion of the channel whose diode stays while the other channel's diode moves | at most 1 | 0.037343 | uA | ss_cold lowrange=0 | 0.0088481 | 0.037343 | met |
| pair: largest distance of a moved channel's output from its new level after a move, printed for the datasheet | no limit | 10.321 | uA | tt lowrange=0 | 8.9221 | 11.786 | measured (stretch) |
| pair: supply current with both channels at full scale, outputs included | at most 150 | 146.76 | uA | tt lowrange=0 | 146.72 | 146.76 | met |
| pair: supply current against its stretch goal | at most 120 | 146.76 | uA | tt lowrange=0 | 146.72 | 146.76 | missed (stretch) |
| pair: time from the start of a 10 us supply ramp until the reference current first exceeds half its settled value, with the pair's three nbias filters charging | at most 20 | 8.437 | us | ss_cold | 7.109 | 8.437 | met |
| pair: time from the edge that wakes a sleeping channel and selects a 50 nA diode (70 pF) until its output stays within 1 % of the awake operating point, both ranges, the other channel awake or waking on the same write; an output that still moves by a fifth of the band over the record's last 100 us, or is still outside it there, reads the record's 600 us | at most 200 | 114.86 | us | ss_cold both=1 lowrange=0 | 41.777 | 114.86 | met |
| pair: time for which the filter bypass stays fully on after a wake, so that the replica refills the filter | at least 80 | 110.41 | us | ff_hot both=1 lowrange=0 | 110.41 | 245.39 | met |
| pair: supply current with both channels asleep, every diode dark and parked, outputs at 0.1 and 0.5 V | at most 22 | 19.77 | uA | ff_hot vout=0.1 | 11.041 | 19.77 | met |
| pair: magnitude of channel A's output current while it sleeps, into 0.1 and 0.5 V | at most 50 | 2.5495 | nA | ff_hot vout=0.1 | 0.054026 | 2.5495 | met |
| pair: magnitude of channel B's output current while it sleeps, into 0.1 and 0.5 V | at most 50 | 2.5495 | nA | ff_hot vout=0.1 | 0.054027 | 2.5495 | met |
| pair: largest distance of B's output from its level while A sleeps and, 300 us later, wakes, each edge parking or returning A's diode, B's own diode lit at 50 nA, both ranges, up to 300 us after the wake | at most 1 | 0.23826 | uA | ff_hot lowrange=0 | 0.05142 | 0.23826 | met |
| pair: largest distance of A's output from its level while B sleeps and, 300 us later, wakes, each edge parking or returning B's diode, A's own diode lit at 50 nA, both ranges, up to 300 us after the wake | at most 1 | 0.23973 | uA | ff_hot lowrange=0 | 0.051214 | 0.23973 | met |
| pair: channel A's output current at zero light and code 16, with the dark diode d3 selected and with none, both ranges, output at 0.1 and 0.5 V, B awake and asleep | at least 2.5, at most 10 | 4.1647 | uA | ss_cold lowrange=1 neighbour_asleep=1 vout=0.5 | 4.1647 | 7.5851 | met |
| pair: channel B's output current at zero light and code 16, with the dark diode d3 selected and with none, both ranges, output at 0.1 and 0.5 V, A awake and asleep | at least 2.5, at most 10 | 4.1647 | uA | ss_cold lowrange=1 neighbour_asleep=1 vout=0.5 | 4.1647 | 7.5851 | met |
| pair: channel A's output current at zero light and code 16 over the fixed-seed mismatch run at ss_cold, low range, output at 0.5 V, B asleep, with the dark diode d3 selected and with none | at least 2.5, at most 10 | 3.4444 | uA | ss_cold lowrange=1 neighbour_asleep=1 vout=0.5 sample 23 | 3.4444 | 4.8852 | met |
| pair: channel B's output current at zero light and code 16 over the fixed-seed mismatch run at ss_cold, low range, output at 0.5 V, A asleep, with the dark diode d3 selected and with none | at least 2.5, at most 10 | 3.1954 | uA | ss_cold lowrange=1 neighbour_asleep=1 vout=0.5 sample 23 | 3.1954 | 5.3229 | met |
<!-- end of pair results -->

The pair's benches are in `benches/` beside the channel's and share its fixture style
(`benches/pair_fixture.spice`, `benches/pair_pins.spice`). Every bench that starts from an
operating point checks Iref and both M1 currents first (`benches/pair_opcheck.ctl`).

| bench | figures | how |
|---|---|---|
| pair_trim | code_a, code_b, gain_a, gain_b, match_pct | both channels searched together at 1.8 V and 27 C as the trim bench searches one: each step is one DC sweep of the shared forcing source, 40 and 60 nA, with each channel at the middle of its own bracket (B's forcing source copies A's, and B's code source sits on A's code node at the difference of the two codes); then both gains at 10 kHz at the row's condition |
| pair_noise | in_a_fa, in_b_fa, switch_a_ohm, switch_b_ohm | `.noise` at 10 kHz and 100 nA through each channel's switch, and the switches' on-resistance from their drop at 100 nA |
| pair_bandwidth | f3db_a_khz, f3db_b_khz | `.ac` at 50 nA, high range, 70 pF |
| pair_loop | pm_a_deg, pm_b_deg | Tian's probe in each channel's transimpedance loop, between its sleep cell's gate switch and M1's gate |
| pair_crosstalk | xt_ab_db, xt_ba_db | `.ac` on one channel's diode with vdd and vss each shared through 2 Ohm; the largest ratio of the other output to the driven one over 20 Hz to 40 kHz |
| pair_park | park_a_mv, park_b_mv | operating point with every diode parked, 0 or 1.2 uA in all |
| pair_settle | settle_us, other_ua, peak_ua and each move's figures | transient from the operating point through eight moves of the switch gates, 2 ns edges through 1 kOhm, diodes lit at 100, 90, 80 and 70 nA (three times as much in the low range) |
| pair_supply | idd_ua | transient from a supply ramp with both channels at full scale |
| pair_startup | time_us | as startup, with the pair's three filters charging |
| pair_wake | wake_us, hold_us, and each waking channel's wake, hold and filter distance | the awake word's operating point gives each output's final value and ng_copy's level; then a transient from the operating point of the word with A (or both channels) asleep and its diode parked, the write's edges at 20 us as the register's flip-flops give them (2 ns through 1 kOhm), A taking the lit d2 (and B d3), 600 us on. The wake is the time to the output's last sample outside 1 % of its final value. An output that still spreads by more than a fifth of that band over the last 100 us, or is still outside it there, has not settled, and its wake reads as the record's 600 us, which fails the row (`photoamp/wake.py`). The hold runs to the bypass gate's crossing of half the supply, and the filter's distance from ng_copy's awake level is read as that gate passes a tenth of it |
| pair_sleep | idd_ua, iout_a_na, iout_b_na, own_a_na, own_b_na | operating point with both channels asleep and every diode dark and parked; the pair is composed from its cells in the deck with each channel's sleep cell, core and mirror on a supply branch of its own, which gives each sleeping channel's own current (`benches/pair_sleepcheck.ctl` checks Iref and the M1 of each awake channel only) |
| pair_standing | standing_a_ua, standing_b_ua and each case's figure | operating points at zero light and code 16: A on the dark d3 with B on none, then the roles swapped, and with the neighbour asleep one operating point a case |
| pair_neighbour | other_a_ua, other_b_ua | transient from the operating point with A on d0 and B on d1, each lit at 50 nA (three times that in the low range): A sleeps at 10 us and wakes at 310 us, then B at 610 and 910 us, each edge moving the sleep pin and the channel's diode at once; the awake channel's largest distance from its level, with the step capped at 1 us |

## Diode-select register

`rtl/select_reg.sv` sets the pair's twelve switch gates, both ranges, both trim codes and
both sleep pins from one 18-bit word. The word is shifted in on the rising edge of sclk while cs_n is low,
bit 17 first, and applied on the rising edge of cs_n. On that edge the fields load into
flip-flops, and so do the twelve gates and the two sleep outputs, which take the decode of
the word in the chain.
No gate can move at any other time, and no decode glitch reaches a switch while the bits
settle. Nothing toggles while the channels measure, so the register adds no noise in
operation. The chain moves only while cs_n is low and resets with the applied word, so
between writes it holds the word applied, and sdo shifts that word out ahead of the new one.

| bit | field | reset value |
|---|---|---|
| 17 | en_a: channel A takes a diode; clear, A sleeps | 1 |
| 16:15 | diode_a: the diode that A takes | 00 (d0) |
| 14 | lo_a: A's low range | 0 |
| 13:9 | trim_a: A's gain code | 10000 (16) |
| 8 | en_b: channel B takes a diode; clear, B sleeps | 1 |
| 7:6 | diode_b: the diode that B takes | 01 (d1) |
| 5 | lo_b: B's low range | 0 |
| 4:0 | trim_b: B's gain code | 10000 (16) |

The reset word is 0x22150: A on d0, B on d1, both in the high range at code 16, so the
pair works without any write. Diode k goes to A when `en_a` is set and `diode_a` is k, to B
when `en_b` is set, `diode_b` is k and A does not take it, and to the park node otherwise.
So every diode is on exactly one of its three switches, a channel never holds two diodes,
and a channel whose diode A has taken reads only its standing current. A channel whose `en`
is clear takes no diode and sleeps: its sleep output is exactly `!en` of the word applied,
and it is reset to awake. For example, the word 0x321d0 puts d2 on A and d3 on B and parks
d0 and d1, and 0x320d0 puts d2 on A and B to sleep.

| pin | direction | function |
|---|---|---|
| sclk | in | shift clock, up to 10 MHz |
| cs_n | in | low while a word is shifted in; its rising edge applies the word |
| sdi | in | serial data, taken on the rising edge of sclk |
| rst_n | in | asynchronous reset to the reset word, active low |
| sdo | out | the chain's last bit: the word applied, then the bits shifted in |
| a_n[3:0], b_n[3:0], p_n[3:0] | out | switch gates of the pair, active low (a_n[k] is the pair's ak_n) |
| lo_a, lo_b, trim_a[4:0], trim_b[4:0] | out | ranges and trim codes of the pair |
| sleep_a, sleep_b | out | the pair's sleep pins, high while a channel's `en` is clear |

Timing, in SPI mode 0 (sclk idles low):

| item | requirement |
|---|---|
| sclk period | at least 100 ns |
| sdi | changes after a falling edge of sclk and is taken on the next rising edge |
| cs_n falling | at least half a sclk period before the first rising edge of sclk |
| cs_n rising | at least half a sclk period after the last rising edge of sclk |
| rst_n | low for at least 20 ns, released while cs_n is high |
| sdo | changes after each rising edge of sclk; the next register of a chain takes it on the following rising edge |

Production test finds each channel's trim code with the trim procedure (the pair_trim bench
runs it on both channels at 1.8 V and 27 C), and the system stores the two codes. After
power-up the pair runs at code 16 until the system writes its first word. From then on
every word that the system writes carries the stored codes in `trim_a` and `trim_b` along
with the diodes and ranges that it wants. The first 18 bits out of sdo during a write are
the word that was applied before, so the system can check each write on the next one.
Registers of several pairs can share sclk and cs_n with each sdo wired to the next sdi.
A write is then 18 bits a register, the last register's word first.

Yosys finds 44 flip-flops (18 in the chain, 12 for the fields, 12 for the gates and 2 for
sleep) and no latch in the register (the logic bench of the sign-off run in the results below). Its
testbench (`benches/select_reg_tb.sv`, run by the logic bench under Icarus) counts failed
checks as explicit compares, since Icarus drops concurrent assertions without a word. It
holds the reset word with no unknown output, directed words (the source chip's lone
selected diode, 0100, on A with both neighbours parked, A disabled while B names A's diode,
both channels naming one diode, alternating bits, all ones, all zeros, a single one in each
bit), every combination of the enables and diode fields, 400 seeded random words each read
back through sdo by the next write, sclk toggling with cs_n high, a 36-bit write through two
registers in a daisy chain, both channels put to sleep, and a reset in the middle of a
write. The sleep outputs are checked against the word on every check of the outputs, and
every change of a gate or a sleep output is checked to come with a rising edge of cs_n or a
reset.

The flow (`flow/config.mk`, `flow/constraint.sdc`, `flow/post_cts.tcl`) takes the RTL
through the OpenROAD flow scripts for sky130hd on a 70 x 70 um die, repairing at the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty corners together. The SDC has sclk
and cs_n as two 10 MHz clocks with 0.25 ns of uncertainty and a 5 % derate. The paths from
the chain to the applied word and from the cs_n port to the chain's shift enable get a
40 ns maximum delay and no hold check, which the cs_n timing above guarantees. The flow
bench then reads the slack in one OpenSTA session a corner (`flow/slack.tcl`) on the final
database and its parasitics. The chain is clocked by one edge of sclk with no inverted
clock anywhere, so the source chip's failure, a 0100 word corrupted to 0110 by a hold miss
between a clock and its inverse, has no counterpart here, and the hold slack at the fast
corner is the figure that would show one.

![select register as routed](doc/plots/register_layout.png)

The pair_register bench runs the register under d_cosim (Icarus) against the pair on
transistors at every corner. The register's outputs drive the pair's pins through 1 kOhm
from a bridge that swings 0 to vdd. After a supply ramp and a reset, a word puts the lit
diode d2 (50 nA with a 10 nA, 10 kHz signal) on A and the dark d3 on B. A's gain and B's
standing current are read after the benches' 2 ms wait, and a second word then swaps the
two diodes. A third word puts d2 back on A and B to sleep, and A's gain is read again while
B's output falls to leakage; its largest size, in either direction, over the last 20 us of A's window must stay
under 50 nA. d0 and d1 carry 100 nA each, so that a wrong route shows at an output. The
bench gives no figure unless every gate, range, trim and sleep output showed the word
applied after the reset and after each write, and sdo read back each word on the next
write. A run without the compiled register cannot pass with zeros, because its outputs stay
low and the reset word's gates then read wrong (`tests/test_register.py` runs that case on a
stand-in), and the bench refuses to start when its compiled register is missing.

The pair_register_gates bench runs the same deck with the flow's own gate-level netlist in
place of the RTL: `make rtl` runs the flow's synthesis of `flow/config.mk` into
`build/flow/` and compiles its `1_2_yosys.v` with the cell library's Verilog models under
Icarus with unit delays (`build/rtl/select_reg_gates.vvp`). Its rows repeat the RTL's.

<!-- register results: written by tools/datasheet.py -->
From the register's rows of `signoff run signoff/photoamp.toml` at commit 629df13 on 2026-12-20 (the run above). The flow's rows are judged once, at its own slow and fast Liberty corners, and the pair that the register routes runs at every analog corner with every block extracted.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| register: failed checks of its testbench (directed words with the 0100 pattern, A off while B names A's diode, every enable and diode field, seeded random words read back through sdo, a daisy chain, the reset word with no unknown output, gates moving only on the rising edge of cs_n) | at most 0 | 0 |  | tt | 0 | 0 | met |
| register: latches in its synthesis by Yosys to sky130_fd_sc_hd | at most 0 | 0 |  | tt | 0 | 0 | met |
| register: worst setup slack of the routed block at the slow Liberty corner, sclk at 10 MHz, 5 % derate | at least 0 | 37.1 | ns | tt | 37.1 | 37.1 | met |
| register: worst hold slack of the routed block at the slow Liberty corner | at least 0 | 0.7602 | ns | tt | 0.7602 | 0.7602 | met |
| register: worst setup slack of the routed block at the fast Liberty corner | at least 0 | 39.18 | ns | tt | 39.18 | 39.18 | met |
| register: worst hold slack of the routed block at the fast Liberty corner, where a hold miss would corrupt the shifted word | at least 0 | 0.0705 | ns | tt | 0.0705 | 0.0705 | met |
| register: DRC errors left by detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| register: nets with antenna violations after detailed routing | at most 0 | 0 |  | tt | 0 | 0 | met |
| register: standard-cell area of the routed block, printed for the datasheet | no limit | 2341 | um2 | tt | 2341 | 2341 | measured (stretch) |
| register: the pair under d_cosim, A's gain at 10 kHz from the lit diode (d2, 50 nA), code 16, after a word puts d2 on A and the dark d3 on B | at least 97, at most 103 | 98.93 | A/A | ss_cold | 98.93 | 99.495 | met |
| register: the pair under d_cosim, B's standing current from the dark diode d3 that the same word routes to it | at least 2.5, at most 10 | 4.18 | uA | ss_cold | 4.18 | 7.5872 | met |
| register: the pair under d_cosim, B's gain at 10 kHz from the lit diode after a second word swaps the two diodes | at least 97, at most 103 | 98.878 | A/A | ss_cold | 98.878 | 99.441 | met |
| register: the pair under d_cosim, A's standing current from the dark diode after the swap | at least 2.5, at most 10 | 4.1768 | uA | ss_cold | 4.1768 | 7.5856 | met |
| register: the pair under d_cosim, A's gain at 10 kHz from the lit diode after a third word moves it back to A and puts B to sleep | at least 97, at most 103 | 98.87 | A/A | ss_cold | 98.87 | 99.445 | met |
| register: the pair under d_cosim, B's largest output current asleep, read once it has fallen | at most 50 | 7.9271 | nA | ff_hot | 5.8864 | 7.9271 | met |
| register: the flow's gate-level netlist under d_cosim, A's gain at 10 kHz from the lit diode (d2, 50 nA), code 16, after a word puts d2 on A and the dark d3 on B | at least 97, at most 103 | 98.93 | A/A | ss_cold | 98.93 | 99.495 | met |
| register: the flow's gate-level netlist under d_cosim, B's standing current from the dark diode d3 that the same word routes to it | at least 2.5, at most 10 | 4.18 | uA | ss_cold | 4.18 | 7.5872 | met |
| register: the flow's gate-level netlist under d_cosim, B's gain at 10 kHz from the lit diode after a second word swaps the two diodes | at least 97, at most 103 | 98.875 | A/A | ss_cold | 98.875 | 99.439 | met |
| register: the flow's gate-level netlist under d_cosim, A's standing current from the dark diode after the swap | at least 2.5, at most 10 | 4.1768 | uA | ss_cold | 4.1768 | 7.5856 | met |
| register: the flow's gate-level netlist under d_cosim, A's gain at 10 kHz from the lit diode after a third word moves it back to A and puts B to sleep | at least 97, at most 103 | 98.87 | A/A | ss_cold | 98.87 | 99.445 | met |
| register: the flow's gate-level netlist under d_cosim, B's largest output current asleep, read once it has fallen | at most 50 | 7.9227 | nA | ff_hot | 5.8839 | 7.9227 | met |
<!-- end of register results -->

| bench | figures | how |
|---|---|---|
| logic | checks, failures, flops, latches, cell_area_um2 | Icarus compiles and runs the testbench with seed 7; Yosys reads the RTL with `read_slang`, synthesises it, counts flip-flops and latches in the generic netlist, and maps it to the sky130_fd_sc_hd tt library for its area |
| flow | setup_slow_ns, hold_slow_ns, setup_fast_ns, hold_fast_ns, drc_errors, antenna_nets, area_um2 | the OpenROAD flow scripts from the RTL into the run's folder on two threads, DRC and antenna counts from detailed routing, then OpenSTA at each Liberty corner |
| pair_register | gain_a, standing_b_ua, swap_gain_b, swap_standing_a_ua, sleep_gain_a, sleep_iout_b_na | transient from a supply ramp with the RTL register under d_cosim; gains from the output's peak-to-peak over two signal periods (one after the third word), standing currents as the mean over the same windows, the sleeping output as its largest size over 20 us |
| pair_register_gates | as pair_register | the same run with the flow's gate-level netlist under d_cosim |

## Benches

The benches in `benches/` are plain ngspice decks, except `trim`, `standing`, `model`,
`pair_trim`, `pair_settle`, `pair_register`, `logic` and `flow`, which are Python command
benches. They share the ngspice runner, the figure reader and the channel
netlist in `photoamp/spice.py`, and the trim search in `photoamp/trim.py`; the register's
word, stimulus and checks are in `photoamp/register.py`, and the readings of its logic
and flow runs in `photoamp/logic.py`. Every bench that starts from an
operating point prints no figure unless Iref and M1's current are within 50 to 150 % of
design (`benches/opcheck.ctl`).

| bench | figures | how |
|---|---|---|
| trim | code, gain_hi, gain_lo, gain_untrimmed, switch_ohm | at 1.8 V and 27 C, a search that halves a bracket of codes (from -1 and 32) with each slope it measures: the middle code set on the code node (a node voltage that the trim pins decode), a DC sweep of the forcing source at 40 and 60 nA, and a slope above 100 A/A moves the bracket up; after at most six steps, the nearer to 100 A/A of the two codes left (the lower on a tie). Then, in the same ngspice run, the gains at 10 kHz at the row's supply and temperature. The Python side replays the search on the printed points and fails unless it measured the same codes and chose the same one |
| noise | in_fa | `.noise` at 100 nA, high range, 70 pF, shot noise off; the output source's current is sensed by a 1 V/A CCVS |
| bandwidth | f3db_khz | `.ac` at 50 nA, high range, 70 pF |
| tia_loop, fvf_loop | pm_deg | Tian's double injection (`benches/tian.ctl`); fvf_loop runs at zero and full-scale light and prints the lower margin |
| standing | iout_ua | in one ngspice run: the trim search of the same sample, then a transient from a supply ramp at zero light and the chosen code, 2 ms for the nbias filter with the step capped at 5 us |
| supply | idd_ua | transient from a supply ramp at full-scale light in each range |
| startup | time_us | 10 us supply ramp; the time at which Iref first passes half its final value, or the run length when that value is under 0.5 uA |
| chain | gain | transient from a supply ramp, 50 nA with a 10 nA 10 kHz signal, code 16 |
| range_change | spike_up_ua, spike_down_ua, settle_up_us, settle_down_us, step_ua | transient from a supply ramp at 50 nA; lo steps up and back down through 10 kOhm with 5 ns edges |
| curves | files only | the datasheet's gain and noise curves and the noise breakdown |
| powerup | settle_us, final_ua | the datasheet's power-up settling at 50 nA, no row |
| linearity | slope_hi, nonlin_hi_pct, slope_lo, nonlin_lo_pct | DC sweep 0 to 100 nA (high range) and 0 to 300 nA (low range) at code 16; least-squares line and largest deviation in % of its span (`benches/linearity_fit.ctl`) |
| noise_spectrum | in_10hz_fa .. in_1mhz_fa, in_band_pa | `.noise` at 100 nA from 10 Hz to 1 MHz, and the input noise integrated over 20 Hz to 40 kHz |
| model | model_gain, chain_gain, gain_error_pct and the model's bandwidth, standing current and noise beside the transistors', with the fitted parameters | see the model section below |

The trim search measures five or six codes, not all 32: the trim's Rg grows with the code, so
the slope falls as the code rises and the two codes around 100 A/A are found by halving. On a
falling table it ends on the code that is nearest 100 A/A, as a pick from all 32 would. The
model bench sweeps the whole table at each of its corners (one DC sweep of 64 points) and
fails unless every step of the code lowers the slope; the datasheet's trim table is that
sweep at tt. The mismatch samples of the trim, standing and pair_trim benches are searched
without the whole table beside them, so a sample whose trim is not monotonic would be trimmed
to a code on one of its crossings of 100 A/A, not checked to be the nearest. In
`tests/test_trim.py`, four stand-in tables whose slope rises with the code or peaks in the
middle stay in as listed misses (`xfail`): the search does not find their nearest code.

Eight planted faults must each fail a check. Six are slips in the block scripts, which
signoff applies to a copy and rebuilds: `tests/faults/no_startup.patch` leaves the start-up
device's drain off the pg line (start-up row), `tests/faults/mirror_unit_short.patch` puts
one of the mirror's output drain columns on vdd, so that the output is one 16/8 unit short,
which no trim code covers (the model's own `model_gain` row),
`tests/faults/layout_dropped_via.patch` drops the via that joins M2's island to s (LVS of
the core), `tests/faults/mirror_pdc_via.patch` drops the via from the mirror diode's
drain to its cascode (LVS of the mirror), `tests/faults/select_turned_gates.patch` turns
the select block's east half without exchanging its gate columns, so that d2 and d3 switch
onto the wrong channels (LVS of the select block), and `tests/faults/sleep_short_hold.patch`
draws the sleep cell's timer capacitor 12 um a side instead of 50, so that the filter bypass
opens about 11 us after a wake (the `pair_wake` row). `tests/faults/range_pmos_on_lo.patch`
drives the range
PMOS's ramp inverter from the wrong phase of lo in the netlist and the core's script alike
(the `range_step` row), and `tests/faults/register_blocking_shift.patch` writes the
register's shift chain as a loop of blocking assignments from the first stage up, so that
one clock edge fills the chain with sdi (the `register_failures` row). `doc/design_review.rst` keeps the review findings and
the runs that cover them, and `doc/failures.rst` the design failures met so far.

## Layout

Each of the channel's three blocks and each of the pair's five is drawn by a short
klayout.db script in `layout/`, which holds the block's floorplan and its wires. The
devices themselves (finger rows, taps and
rings, res_high_po strips, MIM capacitors and vias) come from `layout/devices.py`, which the
scripts share. There are no kit PCells, no router and no schematic writer. `make layout`
writes `build/gds/NAME.gds` for bias, core, mirror, select, park, replica, filter and sleep
(never committed), and each block is checked by its own configuration (`signoff/NAME.toml`:
DRC with KLayout's and Magic's rules, LVS with netgen, extraction with Magic, and one row on
the block alone). The PNGs are
rendered from the GDS by `tools/plot_layout.py`, and the areas are in the sign-off tables
above.

![drawn core](doc/plots/core_layout.png)

The core is 214 x 221 um. The NMOS load row with the sink at its centre runs along the
bottom. Above its west end sits the copy pair: MNfb and MNcopy as two 4/8 fingers each,
crossed on two rows (dummy, MNfb, MNcopy, dummy over dummy, MNcopy, MNfb, dummy) in one p-tap
ring, so that both devices share one centroid. M2's cascode and Cx sit further east, then
the matched pair: M1's 40 fingers split in two halves around M2's six, which sit in one
n-well island tied to s with its own n-taps, 1.27 um clear of M1's well. A dummy finger
closes each end, and one n-tap guard ring surrounds the row. The resistor array holds every
long resistor of the core as equal 1.41 um strips. Rf1's strips are interleaved among Rf2's
with a dummy strip at each end, and the six strips of MNfb's and MNcopy's degeneration sit
in a group of nine whose centroids meet on its centre dummy. The trim segments and their
five PMOS switches sit to the array's left above Cc, with the trim pins on the top edge, and
Cf2 and Cf1 sit to its right. pd, g1 and tia_out run on met3 so that no other wire passes
over them. The MIM top plates are contacted by two met4 straps each rather than a full
plate, because Magic counts met4 over the met3 bottom plate as wiring capacitance even where
the capm plate shields it.

![drawn reference](doc/plots/bias_layout.png)

The reference is 162 x 198 um. Its devices sit in one row along the bottom: the NMOS units
(the multiplier's pair side by side, the pcasc and pfc sinks, the start-up devices) in one
p-tap ring with each source straight below its resistor, the PMOS pair, the stacked pcasc
diodes and the pfc diode in wells of their own, and the two decoupling MIMs. The PMOS pair
is drawn in 8/2 fingers as the core's matched pair is: the K device's six fingers in an
n-well island tied to sref, the unit's two fingers split around it in a well at vdd, with
dummies and one guard ring. Above a channel of met3 tracks, one per net, stand three
arrays: every long resistor as equal 1.41 um strips (Rref in two, each 160 kOhm in five, the
pcasc line's 320 kOhm in ten, the pfc line's 182 kOhm in six), the 4 MOhm filter resistor
as thirty 0.35 um strips, each array with a dummy strip at each end, and the filter's 59 pF
MOS capacitor.

![drawn mirror](doc/plots/mirror_layout.png)

The mirror is 137 x 21 um, one n-well at vdd with an n-tap guard ring inside a p-tap ring.
The lower row holds the diode's two 8/8 fingers in its middle and the output's twelve, six
on each side, with a dummy at each end, so that the 1:6 pair share a centroid. The
cascodes' row above it holds the diode's cascode in the middle and the output cascode's two
halves on either side. iout leaves on one wide met2 strap over the output cascode.

The pair's own blocks follow. Both channels' filters are instances of one cell, and so are
both sleep cells. The pair as a whole is not drawn: its top level is `cells/pair.spice`,
with an estimate of the wiring between its blocks.

![drawn select block](doc/plots/select_layout.png)

The select block is 51 x 15 um, its twelve lvt switches in one row inside one n-well at vdd.
The west diffusion holds d0 and d1 and the east one d2 and d3, each 34 fingers of 10/0.35.
A diode's own columns alternate with pd_a and pd_b columns, so that every channel column
sits between two fingers of one switch, and the park fingers of each diffusion share one
park column in its middle. The east half is the west half turned by 180 degrees with pd_a
and pd_b exchanged, so the two channel nets see the same wiring and the same junctions
(61.4 fF each in the extraction of `signoff run signoff/select.toml` at 6bd7101).

![drawn park node](doc/plots/park_layout.png)

The park node is 354 x 15 um. Its 346 um degeneration strip runs the length of the cell in
its own p-tap ring, and the two 8/8 NMOS fingers and the four 8/2 lvt PMOS fingers in their
well at vdd sit over its west head.

![drawn replica](doc/plots/replica_layout.png)

The replica is 31 x 163 um and is drawn as the reference's K branch: the K device's six 8/2
fingers in an n-well of their own at sk, Rref in the same two 72.61 um strips, and the NMOS
diode's resistor in five 137.74 um strips, in one strip array with a dummy at each end.

![drawn filter](doc/plots/filter_layout.png)

The filter is 89 x 166 um: the 4 MOhm resistor as thirty 0.35 um strips between two dummies,
as the reference draws its own, and the 59 pF MOS capacitor as sixteen 25/20 fingers beside
them.

![drawn sleep cell](doc/plots/sleep_layout.png)

The sleep cell is 54 x 70 um, one row of devices in a p-tap ring: the NMOS, then the PMOS
whose body is vdd in one well (the gate switch as four 2.5 um fingers), then the series
switch and the bypass, each in an n-well of its own at its source. Every terminal rises to a
met3 track above the row, with the timer's 50 um MIM over the tracks, and the switching
nets' tracks are kept away from the bias, input and follower tracks (at most 1.3 fF from any
of them onto nbias in the extraction).

## Model

`model/photoamp.va` is a Verilog-A model of the whole channel, compiled by OpenVAF into
`build/photoamp.osdi` (`make model`) and loaded by every sign-off run through `[spice] osdi`.
It reads like the chain's equations. The input node is held `vsg` below vdd through the
stage's closed-loop input resistance (`rin`, stepping down to `rin_hf` above `fin`). The
output current is `i0 + gain * H(s) * iin`, where H is the core's second-order section
(`core_f0`, `core_q`) times the mirror's (`mirror_f0`, `mirror_q`), written with `ddt` on
internal nodes. An input-referred noise current (`in_white` with a 1/f corner `f_corner`)
sits in parallel with the photodiode.

The parameters are not typed in anywhere. At each corner the `model` bench
(`benches/model.py`) trims the channel, then fits them from two block runs at that code:

| run | what it holds | what it gives |
|---|---|---|
| core | reference, core, photodiode at 70 pF; the core's copy output icopy held by a bench copy of the mirror's diode side, its current read at that port | vsg, input impedance, the core's gain and section, its input noise |
| mirror | reference, mirror; pgm fed by a current source at the core's dark and lit copy currents | the mirror's ratio and section, its output noise, i0 at the dark current |

No block current is read as a voltage over a nominal resistor, since the resistors move
14 % over the corners. The bench copy's own noise is taken out of the core run, because it
stands for the mirror. The mirror run starts its operating point with pgm and pdc where the core
run's copy of the diode side sat (`.nodeset`), since an ideal current source into the diode
can otherwise settle with pgm far below vss. The fits are in `photoamp/fit.py`. The bench then runs the
fitted card and the whole channel on transistors at the same corner and code, and prints
both. `model_agreement` holds the two gains at 10 kHz within 2 %, and own rows hold the
model's own gain to 98 to 102 A/A and its bandwidth, standing current and noise within 10 %
of the transistors'. A fault inside one block moves the model and the transistors alike, so
the planted mirror fault is caught by the model's own gain, not by the agreement.

## Known limits of this cut

- The model's noise is a white floor with one 1/f corner, fitted at 100 Hz, 1 kHz and
  10 kHz. The channel's excess noise falls more slowly than 1/f below 100 Hz, so the model
  reads high there (about 17 % at 10 Hz at ff_hot).
- The model's noise is flat above its corner, while the transistors' input noise rises above
  10 kHz (the stage's voltage noise across the 70 pF diode), so the model gives 3 to 4 %
  less noise over 20 Hz to 40 kHz than the noise_spectrum bench.
- The channel's roll-off above 10 kHz takes 3 to 5 % of the Doppler first moment of a flat
  20 Hz to 40 kHz signal (the model's record in the datasheet). A perfusion estimate that
  needs better must correct for the channel's response.
- The model is linear and fitted at 50 nA in the high range with 70 pF. It does not model the
  low range, the range change, start-up or the trim pins; those stay on transistors.
- The noise stretch row (250 fA/rtHz) is stated at tt only. The noise at ff_hot is about
  267 fA/rtHz in the results above, inside the 300 fA/rtHz row but not the stretch goal.
- Most of the reference's 32,000 um2 is its nbias filter (4 MOhm and 59 pF), and the pair
  adds two more such filters.
- The pair draws about 147 uA at tt with both channels at full scale, inside its 150 uA row
  but well above the 120 uA stretch goal. Most of it is the two M1 branches (44 uA each).
- The pair as a whole is not drawn. Each of its blocks is simulated from its own extraction,
  and the wiring between them is an estimate in `cells/pair.spice` (20 fF on each of pd_a,
  pd_b, park, ng_copy, nbias_a and nbias_b).
- Each pair channel's follower loop fails the specification's 50 degree phase margin at
  ss_cold with full-scale light, in both ranges. The sleep cell's pass device from the
  follower's output xf to x sits inside that loop, and its channel resistance with the gates
  of MNfb and MNcopy puts a pole there. This binding row is unmet. Its rows,
  `pair_fvf_phase_margin_a` and `_b`, stand in `signoff/photoamp.toml` with no bench yet and
  are open in `signoff/pending`, so that configuration's run ends `SIGNOFF OPEN`, not
  `SIGNOFF PASS`.
- The pair's standing rows are taken at code 16, the code that the pair runs at until its
  first write, not at each mismatch sample's trimmed code. A higher code lowers the standing
  current by about 0.08 uA a code at ss_cold.
- A sleeping channel's gate switch leaks from M1's gate, pulled to vdd, into the parked input,
  and the park branch takes that leak in place of part of its own current. With it, a
  sleeping channel draws 221 nA of its own at ff_hot on the extracted cells (the datasheet's
  sleep section, from the sign-off run of 629df13), against 35 nA at tt.
- The register's hold slack at the fast corner is small (see its results), with the clock's
  0.25 ns of uncertainty already taken from it. The flow's hold repair did not lengthen the
  chain's flop-to-flop paths: with a margin of 0.3 ns it found no violation, and with 0.5 ns
  it buffered the outputs instead, so the flow keeps the margin of 0.1 ns.
- In the pair_register bench the register's outputs come from d_cosim's bridge, which swings
  0 to the final vdd from the start, so during the 10 us ramp a high gate sits above vdd.
  Only gates see it. The register's own supply current is not in the pair's supply rows.
- With the compiled register missing, ngspice's d_cosim only warns and runs on with its
  outputs at 0, and about one run in 40 hangs instead. The pair_register bench therefore
  refuses to start without `build/rtl/select_reg_cosim.vvp`, and caps its run at 15 minutes.
- The register's slack is taken on the flow's own parasitics (the SPEF that OpenROAD writes),
  and its layout is checked by the flow's routing DRC and antenna counts only. The flow's
  `make lvs` fails as installed, and neither signoff nor Magic checks the register's GDS.
- Every point of a DC sweep of the channel falls back to gmin stepping, from the last point as
  from scratch, with the schematic blocks as with the extracted ones and with or without
  signoff's compatibility mode (`ngbehavior=hsa`): about 340 Newton iterations a point on the
  extracted channel at tt. An operating point from scratch takes 217 Newton iterations when
  allowed more than the default 100, and falls back to gmin stepping too when not. Raising
  the iteration limits of the sweep only made it slower. The trim search therefore
  costs about 0.9 s a step on one thread, and benches that sweep are kept short.
- Magic's extraction counts the MIM top-plate straps over the bottom plates, a few tens of fF
  that the capm plate shields in silicon, so the extracted bandwidth is slightly pessimistic.
