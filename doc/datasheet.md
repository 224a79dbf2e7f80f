# hoop-photoamp datasheet

This page is written by `tools/datasheet.py`; edit the generator, not the page.

hoop-photoamp turns a photodiode's current into an output current with a trimmed gain of 100 A/A (33.3 A/A in the low range) for a laser Doppler perfusion probe, on SKY130 with the 1.8 V devices. Every figure below names the run that made it and says whether it comes from the extracted blocks (the reference, the core and the mirror, each drawn and extracted by Magic with wiring capacitance), the schematic or the Verilog-A model.

## Pins

| Pin | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| pd | analog in | photodiode anode, cathode at vdd; held one VSG below vdd |
| iout | analog out | current into a node held at 0.1 to 0.5 V |
| lo | digital in | 1 selects the low range (33.3 A/A) |
| trim4..trim0 | digital in | static gain code; a larger code gives a lower gain, 16 is mid-scale, one step is about 0.55 % |

## Operating conditions

| Condition | Range |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | 0 to 70 C |
| photodiode capacitance | 4.7 to 70 pF |
| photocurrent, high range | 0 to 100 nA |
| photocurrent, low range | 0 to 300 nA |
| output node | held at 0.1 to 0.5 V |
| corners judged | tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, res and cap high), ff_hot (ff, 1.98 V, 70 C, res and cap low) |

## Figures against the specification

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

## Standing current over mismatch

The standing current at each mismatch sample's own trimmed code, at the two corners that bound it: ss_cold in the low range with the output at 0.5 V, where it reads lowest, and ff_hot in the high range at 0.1 V, where it reads highest. The margin is the distance from the mean to the limit in sample sigmas. From `make yield` at commit 483542b on 2026-12-20, which ran `signoff sim signoff/photoamp.toml standing --corner ss_cold --samples 200 -j 8 --at lowrange=1 --at vout=0.5` and `signoff sim signoff/photoamp.toml standing --corner ff_hot --samples 200 -j 8 --at lowrange=0 --at vout=0.1`. signoff marked the runs' netlists `configured` (every drawn block from its extracted layout).

| Corner | Conditions | Limit | Samples | Mean (uA) | Sigma (uA) | Least (uA) | Greatest (uA) | Margin (sigma) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | lowrange=1 vout=0.5 | at least 2.5 uA | 200 | 4.242 | 0.365 | 3.217 | 5.362 | 4.77 |
| ff_hot | lowrange=0 vout=0.1 | at most 10 uA | 200 | 7.668 | 0.445 | 6.487 | 9.063 | 5.24 |

## Frequency response and noise

Gain from `signoff sim signoff/photoamp.toml curves --corner tt` at commit 629df13 on 2026-12-20, with the extracted blocks, code 16, 50 nA.

![gain](plots/gain.png)

Input noise from the noise_spectrum bench of `signoff run signoff/photoamp.toml` at commit 629df13, with the extracted blocks, code 16, 100 nA, high range, diode shot noise excluded: `.noise` from 10 Hz to 1 MHz at 20 points a decade. The band figure is the input noise integrated over the Doppler band, 20 Hz to 40 kHz, from a second sweep in 10 Hz steps; its row holds it to 300 fA/rtHz over the band (59.98 pA).

![noise](plots/noise.png)

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input noise at 10 Hz | fA/rtHz | 1264 | 1148 | 1429 |
| input noise at 100 Hz | fA/rtHz | 515.4 | 467.5 | 583.6 |
| input noise at 1 kHz | fA/rtHz | 275 | 249.2 | 313.2 |
| input noise at 10 kHz | fA/rtHz | 235.3 | 213.7 | 267.2 |
| input noise at 100 kHz | fA/rtHz | 358 | 343.5 | 384.1 |
| input noise at 1 MHz | fA/rtHz | 2885 | 3028 | 2871 |
| input noise over 20 Hz to 40 kHz | pA rms | 49.31 | 45.05 | 55.7 |

## DC linearity

From the linearity bench of `signoff run signoff/photoamp.toml` at commit 629df13, with the extracted core: the whole channel at DC with the 70 pF photodiode, output at 0.3 V, code 16, swept from 0 to 100 nA in 1 nA steps in the high range and 0 to 300 nA in 3 nA steps in the low range. The deviation is the largest distance of the output from its least-squares line, in % of the fitted span (the slope times 100 nA or 300 nA).

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DC slope, high range | A/A | 99.55 | 99.08 | 99.51 |
| largest deviation, high range | % of span | 0.03372 | 0.01284 | 0.1166 |
| DC slope, low range | A/A | 33.15 | 33.01 | 33.13 |
| largest deviation, low range | % of span | 0.03322 | 0.01205 | 0.1164 |

## Noise at 10 kHz by block

Input-referred, at tt, 100 nA, high range, 70 pF, from `signoff sim signoff/photoamp.toml curves --corner tt --schematic` at commit 629df13, on the schematic netlists, because the extracted blocks' devices are renumbered and cannot be grouped by name. The total is 235.3 fA/rtHz at a gain of 99.4 A/A from the diode current to the output current. The groups add in power.

| Group | fA/rtHz |
|---|---|
| Rf (twelve units and the trim piece) | 204.1 |
| M1 | 35.5 |
| TIA load and its resistor | 15.2 |
| M2 and its cascode | 54.9 |
| range switch and its gate drive | 0.1 |
| Rg with its trim segments and switches | 50.3 |
| follower sink and its resistor | 48.4 |
| MNfb, MNcopy and their resistors | 47.5 |
| mirror | 37.0 |
| bias block | 26.1 |
| photodiode shunt | 1.3 |
| everything else | 1.0 |

## Trim

Output slope for every code between 40 and 60 nA at 1.8 V and 27 C, from the whole table that the model bench sweeps at tt in `signoff run signoff/photoamp.toml`, commit 629df13, with the extracted blocks. The trim search does not sweep the table: it halves a bracket of codes with each slope it measures, since the slope falls as the code rises (the model bench checks that on the whole table at each corner), and takes the nearer to 100 A/A of the two codes left. In the trim bench's run at tt it measured codes 15, 23, 19, 17, 16 and chose 15; the gain rows above are measured at the code that it chose.

| Code | Slope (A/A) | Code | Slope (A/A) | Code | Slope (A/A) | Code | Slope (A/A) |
|---|---|---|---|---|---|---|---|
| 0 | 109.496 | 8 | 104.310 | 16 | 99.581 | 24 | 95.265 |
| 1 | 108.820 | 9 | 103.696 | 17 | 99.020 | 25 | 94.751 |
| 2 | 108.153 | 10 | 103.090 | 18 | 98.467 | 26 | 94.243 |
| 3 | 107.494 | 11 | 102.490 | 19 | 97.919 | 27 | 93.740 |
| 4 | 106.843 | 12 | 101.898 | 20 | 97.377 | 28 | 93.243 |
| 5 | 106.199 | 13 | 101.312 | 21 | 96.841 | 29 | 92.750 |
| 6 | 105.564 | 14 | 100.733 | 22 | 96.311 | 30 | 92.263 |
| 7 | 104.935 | 15 (chosen) | 100.159 | 23 | 95.786 | 31 | 91.780 |

## Extraction against schematic

Schematic figures from `signoff sim signoff/photoamp.toml trim bandwidth noise standing startup pair_noise pair_bandwidth pair_park pair_wake --schematic --samples 0`, with every block a schematic, extracted figures from the sign-off run above, both at commit 629df13. The budget is a move of the untrimmed gain under one trim step (0.55 %), at most 3 kHz of bandwidth lost and at most 5 fA/rtHz of noise added, all on the core. The trimmed gain is not compared, because the trim search reruns on the extraction. The pair's rows and the standing current and start-up time are printed with no budget.

| Figure | Corner | Schematic | Extracted | Change | Budget | Status |
|---|---|---|---|---|---|---|
| untrimmed gain at code 16 | tt | 99.388 | 99.382 | -0.00574 % (moved) | under 0.55 % | within |
| untrimmed gain at code 16 | ss_cold | 99 | 98.821 | -0.181 % (moved) | under 0.55 % | within |
| untrimmed gain at code 16 | ff_hot | 99.337 | 99.424 | +0.0873 % (moved) | under 0.55 % | within |
| -3 dB bandwidth | tt | 148.79 | 146.53 | +2.26 kHz (lost) | at most 3.0 kHz lost | within |
| -3 dB bandwidth | ss_cold | 124.95 | 123.14 | +1.81 kHz (lost) | at most 3.0 kHz lost | within |
| -3 dB bandwidth | ff_hot | 169.95 | 167.28 | +2.66 kHz (lost) | at most 3.0 kHz lost | within |
| input noise at 10 kHz | tt | 235.25 | 235.26 | +0.00593 fA/rtHz (added) | at most 5.0 fA/rtHz added | within |
| input noise at 10 kHz | ss_cold | 213.63 | 213.71 | +0.0851 fA/rtHz (added) | at most 5.0 fA/rtHz added | within |
| input noise at 10 kHz | ff_hot | 267.27 | 267.22 | -0.0532 fA/rtHz (added) | at most 5.0 fA/rtHz added | within |
| standing current, low range, 0.5 V | tt | 5.5251 | 5.5238 | -0.0243 % (moved) | none | printed |
| standing current, low range, 0.5 V | ss_cold | 4.2435 | 4.2634 | +0.469 % (moved) | none | printed |
| standing current, low range, 0.5 V | ff_hot | 7.715 | 7.6904 | -0.319 % (moved) | none | printed |
| start-up time | tt | 8.3127 | 8.2471 | -0.0656 us (added) | none | printed |
| start-up time | ss_cold | 9.4213 | 9.6953 | +0.274 us (added) | none | printed |
| start-up time | ff_hot | 6.9981 | 6.3632 | -0.635 us (added) | none | printed |
| pair: A's input noise at 10 kHz | tt | 235.91 | 235.97 | +0.0575 fA/rtHz (added) | none | printed |
| pair: A's input noise at 10 kHz | ss_cold | 215.6 | 215.69 | +0.092 fA/rtHz (added) | none | printed |
| pair: A's input noise at 10 kHz | ff_hot | 267.82 | 267.8 | -0.019 fA/rtHz (added) | none | printed |
| pair: A's -3 dB bandwidth | tt | 148.45 | 148.28 | +0.171 kHz (lost) | none | printed |
| pair: A's -3 dB bandwidth | ss_cold | 125.03 | 124.92 | +0.109 kHz (lost) | none | printed |
| pair: A's -3 dB bandwidth | ff_hot | 169.52 | 169.28 | +0.242 kHz (lost) | none | printed |
| pair: d0's switch to A | tt | 82.424 | 82.431 | +0.00768 % (moved) | none | printed |
| pair: d0's switch to A | ss_cold | 195.73 | 196.81 | +0.551 % (moved) | none | printed |
| pair: d0's switch to A | ff_hot | 57.646 | 57.591 | -0.0943 % (moved) | none | printed |
| pair: park less A's input, 1.2 uA parked | tt | 22.848 | 22.849 | +0.000543 mV (added) | none | printed |
| pair: park less A's input, 1.2 uA parked | ss_cold | 26.856 | 27.128 | +0.272 mV (added) | none | printed |
| pair: park less A's input, 1.2 uA parked | ff_hot | 19.546 | 19.356 | -0.189 mV (added) | none | printed |
| pair: wake of both channels, high range | tt | 101.68 | 103.17 | +1.49 us (added) | none | printed |
| pair: wake of both channels, high range | ss_cold | 113.27 | 114.86 | +1.59 us (added) | none | printed |
| pair: wake of both channels, high range | ff_hot | 89.171 | 90.503 | +1.33 us (added) | none | printed |

## Power-up

From `signoff sim signoff/photoamp.toml powerup` at commit 629df13, with the extracted blocks: the whole channel from a 10 us supply ramp at 50 nA and code 16. The settling time runs from the start of the ramp to the last moment the output is more than 1 % away from its final level (the average over the last 50 us of a 4 ms run). Most of it is the nbias filter, whose time constant is 235 us.

| Corner | Final output (uA) | Settled within 1 % after (us) |
|---|---|---|
| tt | 10.385 | 1459 |
| ss_cold | 9.123 | 1578 |
| ff_hot | 12.505 | 1320 |

## Range change

From the range_change bench of `signoff run signoff/photoamp.toml` at commit 629df13, with the extracted blocks: the whole channel at 50 nA and code 16, 70 pF, lo stepped up and back down through 10 kOhm with 5 ns edges. The switch gates ramp over 15 to 40 us, so the switch's channel charge reaches pd as a few nA. The spike is the excursion beyond the band between the settled levels.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| spike after lo rises | uA | 0.2152 | 0.1666 | 0.3165 |
| spike after lo falls | uA | 0.03238 | 0.03228 | 0.03147 |
| settling to 1 % after lo rises | us | 44.65 | 35.42 | 39.54 |
| settling to 1 % after lo falls | us | 33.05 | 18.03 | 34.85 |
| settled step at 50 nA | uA | 3.332 | 3.322 | 3.323 |

## Channel pair

The pair is the second product built from the same blocks: one reference, two channels (each a core and a mirror with an nbias filter of its own), a park node and a select block that puts each of four photodiodes on channel A, on channel B or on the park node through lvt PMOS switches. Its block diagram is in the README. The switch gates, ranges, trim codes and sleep pins are pins of the pair, set by the diode-select register below; the pair's own benches drive them from sources.

| Pin | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared by both channels |
| d0..d3 | analog in | photodiode anodes, cathodes at vdd; each goes to A, to B or to the park node |
| iout_a, iout_b | analog out | each channel's output current into a node held at 0.1 to 0.5 V |
| lo_a, lo_b | digital in | 1 selects a channel's low range |
| trim_a4..trim_a0, trim_b4..trim_b0 | digital in | each channel's static gain code, as the single channel's |
| a0_n..a3_n, b0_n..b3_n, p0_n..p3_n | digital in | switch gates, active low: ak_n joins dk to channel A, bk_n to channel B, pk_n to the park node |
| sleep_a, sleep_b | digital in | 1 puts a channel to sleep and 0 wakes it; the register sets each from the channel's en bit |

Figures from the pair's benches in `signoff run signoff/photoamp.toml` at commit 629df13, with every block of the pair extracted. A takes d0 and B takes d1, 70 pF each, unless a row says otherwise. A cell with two figures spans the row's conditions at that corner.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| A's trimmed gain at 10 kHz, 50 nA, 27 C | A/A | 99.97 | 99.53 | 100.1 |
| B's trimmed gain at 10 kHz, 50 nA, 27 C | A/A | 99.97 | 99.53 | 100.1 |
| gain match after trim | % | 1.586e-07 | 1.986e-07 | 2.231e-07 |
| A's input noise at 10 kHz, 100 nA | fA/rtHz | 236 | 215.7 | 267.8 |
| B's input noise at 10 kHz, 100 nA | fA/rtHz | 236 | 215.7 | 267.8 |
| on-resistance of d0's switch to A | Ohm | 82.43 | 196.8 | 57.59 |
| on-resistance of d1's switch to B | Ohm | 82.43 | 196.8 | 57.59 |
| A's -3 dB frequency | kHz | 148.3 | 124.9 | 169.3 |
| B's -3 dB frequency | kHz | 148.3 | 124.9 | 169.3 |
| A's transimpedance-loop phase margin, 4.7 and 70 pF, both ranges | deg | 85.66 to 95.37 | 80.8 to 95.25 | 86.23 to 98.78 |
| B's transimpedance-loop phase margin, 4.7 and 70 pF, both ranges | deg | 85.66 to 95.37 | 80.8 to 95.25 | 86.23 to 98.78 |
| crosstalk from A's input to B's output, 20 Hz to 40 kHz | dB | -85.48 | -85.56 | -85.37 |
| crosstalk from B's input to A's output, 20 Hz to 40 kHz | dB | -85.48 | -85.56 | -85.37 |
| park less A's input, 0 and 1.2 uA parked | mV | 0.01084 to 22.85 | 0.009076 to 27.13 | 0.005169 to 19.36 |
| park less B's input, 0 and 1.2 uA parked | mV | 0.01084 to 22.85 | 0.009076 to 27.13 | 0.005169 to 19.36 |
| settling to 1 % after a select change, both ranges | us | 4.992 to 5.145 | 7.232 to 7.296 | 3.755 to 3.913 |
| the other channel's excursion, both ranges | uA | 0.008848 to 0.02338 | 0.02724 to 0.03734 | 0.01164 to 0.03084 |
| peak distance of a moved output from its new level | uA | 10.32 to 11.51 | 8.922 to 9.077 | 9.472 to 11.79 |
| reference start-up with three filters charging | us | 7.419 | 8.437 | 7.109 |
| wake to 1 % with a 50 nA diode, both ranges, one or both channels | us | 47.68 to 103.2 | 53.3 to 114.9 | 41.78 to 90.5 |
| filter bypass held on after a wake | us | 168.1 to 168.1 | 245.4 to 245.4 | 110.4 to 110.4 |
| supply with both channels asleep | uA | 14.47 to 14.47 | 11.04 to 11.04 | 19.77 to 19.77 |
| A's output asleep, into 0.1 and 0.5 V | nA | 0.07719 to 0.08215 | 0.05403 to 0.05902 | 2.544 to 2.549 |
| B's output asleep, into 0.1 and 0.5 V | nA | 0.07719 to 0.08215 | 0.05403 to 0.05902 | 2.544 to 2.549 |
| A's excursion while B sleeps and wakes, both ranges | uA | 0.1118 to 0.1982 | 0.05121 to 0.1684 | 0.1651 to 0.2397 |
| B's excursion while A sleeps and wakes, both ranges | uA | 0.1117 to 0.1972 | 0.05142 to 0.1682 | 0.1651 to 0.2383 |
| A's standing current, d3 or none, B awake or asleep | uA | 5.407 to 5.409 | 4.165 to 4.167 | 7.554 to 7.58 |
| B's standing current, d3 or none, A awake or asleep | uA | 5.407 to 5.409 | 4.165 to 4.167 | 7.554 to 7.58 |

Over the 30 fixed-seed mismatch samples at tt, each channel trimmed on its own, the two gains lie 0.00901 to 0.477 % apart. The pair draws 146.7 to 146.8 uA at tt with both channels at full scale in either range (outputs included), against 150 uA.

Each move of the select bench changes the switch gates with 2 ns edges from 1 kOhm, as the register's flip-flops would, with the diodes lit at 100, 90, 80, 70 nA (d0 to d3) in the high range. Below are the eight moves at tt in the high range, from the same run; the rows above hold every corner and both ranges. A moved channel's peak is its largest distance from its new level, right after the move, while the step between the park node and the channel's input charges 70 pF through the stage's input.

| Move | A | B |
|---|---|---|
| 1. d2 from park into A, d0 to park | settles in 4.3 us, peak 4.16 uA | held, moves 5.04 nA |
| 2. back: d0 into A, d2 to park | settles in 4.09 us, peak 3.28 uA | held, moves 5 nA |
| 3. d3 from park into B, d1 to park | held, moves 3.58 nA | settles in 4.3 us, peak 4.33 uA |
| 4. back: d1 into B, d3 to park | held, moves 3.6 nA | settles in 4.07 us, peak 3.42 uA |
| 5. d0 from A to B and d1 from B to A | settles in 1.78 us, peak 1.03 uA | settles in 1.98 us, peak 0.997 uA |
| 6. back: d0 to A, d1 to B | settles in 1.98 us, peak 0.997 uA | settles in 1.78 us, peak 1.03 uA |
| 7. B's d1 to park, three lit diodes parked | held, moves 23.4 nA | settles in 5.15 us, peak 10.3 uA |
| 8. d1 from park into B past three parked | held, moves 23.3 nA | settles in 4.27 us, peak 8.96 uA |

## Sleep

A channel sleeps while its sleep pin is high, which the register sets from the channel's en bit. Its sleep cell then cuts the core's nbias from the filter and pulls it low, holds x low and lets the follower's output go, and holds the input at the park level with M1's gate at vdd. The reference, the replica, both filters and park stay on. At wake a bypass across the filter's 4 MOhm is held on by a timer while the replica refills the filter, which the load and sink gates have pulled down.

Figures from the pair_wake and pair_sleep benches in `signoff run signoff/photoamp.toml` at commit 629df13, with every block of the pair extracted. A wake is timed from the edge that wakes the channel and selects a 50 nA diode until the output stays within 1 % of the awake operating point; the worst of the two channels is given where both wake. A sleeping channel's own current is taken on a supply branch of its own, with both channels asleep and the outputs at 0.1 V.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| wake, one channel, high range | us | 58.21 | 65.4 | 51.3 |
| wake, one channel, low range | us | 47.68 | 53.3 | 41.78 |
| wake, both channels, high range | us | 103.2 | 114.9 | 90.5 |
| wake, both channels, low range | us | 86.1 | 96.88 | 75.28 |
| shortest bypass hold | us | 168.1 | 245.4 | 110.4 |
| filter less ng_copy's awake level as the bypass opens, largest | mV | -0.185 | -0.0764 | -0.889 |
| A's own supply current asleep | nA | 34.7 | 27.5 | 221 |
| B's own supply current asleep | nA | 34.7 | 27.5 | 221 |

Over the 30 fixed-seed mismatch samples at ss_cold (low range, output at 0.5 V, the neighbour asleep, code 16), A's standing current reads 3.44 to 4.88 uA and B's 3.2 to 5.32 uA, against 2.5 to 10 uA.

## Diode-select register

`rtl/select_reg.sv` holds the pair's 18-bit word, shifted in on sclk while cs_n is low and applied on the rising edge of cs_n, with the switch gates held in flip-flops that load the decoded word on that edge. The word, its reset value and the interface timing are in the README.

Testbench and synthesis, from the logic bench of `signoff run signoff/photoamp.toml` at commit 629df13 (Icarus on the RTL, then Yosys with `read_slang` mapping to sky130_fd_sc_hd):

| Figure | Value | Unit |
|---|---|---|
| checks made by the testbench | 7355 |  |
| failed checks | 0 |  |
| flip-flops after synthesis | 44 |  |
| latches after synthesis | 0 |  |
| cell area of the synthesised netlist (tt library) | 1418.9 | um2 |

Routed block, from the flow bench of the same run: the OpenROAD flow scripts on sky130hd with sclk at 10 MHz and a 5 % derate, then one OpenSTA session for each Liberty corner on the final database and its extracted parasitics.

| Figure | Value | Unit |
|---|---|---|
| setup slack, slow corner (ss, 100 C, 1.60 V) | 37.1 | ns |
| hold slack, slow corner | 0.7602 | ns |
| setup slack, fast corner (ff, -40 C, 1.95 V) | 39.18 | ns |
| hold slack, fast corner | 0.0705 | ns |
| DRC errors after detailed routing | 0 |  |
| nets with antenna violations | 0 |  |
| standard-cell area | 2341 | um2 |

![register layout](plots/register_layout.png)

The pair with its register, from the pair_register bench of the same run: the register runs under d_cosim (Icarus) and drives the pair's pins through 1 kOhm, with the reference, both cores and both mirrors and every block of the pair extracted. After a supply ramp and reset, a word written at 40 us puts the lit diode d2 (50 nA with a 10 nA, 10 kHz signal) on A and the dark d3 on B, a second word at 2.21 ms swaps them, and a third at 2.51 ms puts d2 back on A and B to sleep. Each gain and standing current is read over the signal periods before the next write or the end, and the sleeping output as its largest value over the last 20 us. d0 and d1 carry 100 nA each, so a wrong route would show at an output. The run fails unless every gate, range, trim and sleep output showed each word applied and sdo read each word back. The rows marked gate level come from the pair_register_gates bench, the same run with the flow's gate-level netlist (Icarus, unit delays) in place of the RTL.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| A's gain at 10 kHz from the lit diode d2, code 16 | A/A | 99.47 | 98.93 | 99.5 |
| B's standing current from the dark diode d3 | uA | 5.419 | 4.18 | 7.587 |
| B's gain from d2 after the swap | A/A | 99.42 | 98.88 | 99.44 |
| A's standing current from d3 after the swap | uA | 5.417 | 4.177 | 7.586 |
| A's gain from d2 with B asleep | A/A | 99.42 | 98.87 | 99.45 |
| B's output asleep | nA | 6.575 | 5.886 | 7.927 |
| gate level: A's gain from d2 | A/A | 99.47 | 98.93 | 99.49 |
| gate level: B's standing current from d3 | uA | 5.419 | 4.18 | 7.587 |
| gate level: B's gain from d2 after the swap | A/A | 99.42 | 98.87 | 99.44 |
| gate level: A's standing current after the swap | uA | 5.417 | 4.177 | 7.586 |
| gate level: A's gain with B asleep | A/A | 99.41 | 98.87 | 99.45 |
| gate level: B's output asleep | nA | 6.553 | 5.884 | 7.923 |

## Layout

The drawn blocks, rendered from `build/gds/NAME.gds` by `tools/plot_layout.py`, with the areas that their sign-off runs above printed.

The reference, 32177 um2:

![bias layout](plots/bias_layout.png)

The core, 47369 um2:

![core layout](plots/core_layout.png)

The mirror, 2924 um2:

![mirror layout](plots/mirror_layout.png)

The select block, 776 um2:

![select layout](plots/select_layout.png)

The park node, 5145 um2:

![park layout](plots/park_layout.png)

The replica, 4993 um2:

![replica layout](plots/replica_layout.png)

The filter, 14814 um2:

![filter layout](plots/filter_layout.png)

The sleep cell, 3800 um2:

![sleep layout](plots/sleep_layout.png)


## Behavioural model

`model/photoamp.va` is one Verilog-A module compiled by OpenVAF (`make model`). Its input node sits vsg below vdd through an input resistance rin that steps down to rin_hf above fin. The output current is `i0 + gain * H(s) * iin`, where H is the core's second-order section times the mirror's, and an input-referred noise current with a white part and a 1/f corner sits in parallel with the photodiode.

The model bench (`benches/model.py`, in `signoff run signoff/photoamp.toml` at commit 629df13) fits every parameter at each corner from two block runs at the code that the trim search picks there. The core run has the reference and the core, all extracted, with the core's copy output icopy held by a bench copy of the mirror's diode side and its current read at that port, and gives the input impedance, the core's gain and section, and its noise; the bench copy's own noise is taken out, since it stands for the mirror. The mirror run has the reference and the extracted mirror, fed at pgm by a current source at the core's dark and lit copy currents, and gives the mirror's ratio, its section, its noise and i0. The fitted card is then simulated and compared with the whole channel on transistors at the same corner and code, at 50 nA and 70 pF.

| Parameter | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| trim code | | 15 | 15 | 15 | the trim search at 1.8 V and 27 C |
| vsg | V | 0.5499 | 0.6635 | 0.4183 | pd below vdd at zero light (core run) |
| rin | kOhm | 4.827 | 5.373 | 4.867 | input resistance at low frequency (core run) |
| rin_hf | kOhm | 3.677 | 4.122 | 3.251 | input resistance above fin (core run) |
| fin | kHz | 291.5 | 281.6 | 289.4 | where the input resistance steps down (core run) |
| gain | A/A | 100.2 | 99.68 | 100.2 | core times mirror at low frequency, at the trimmed code |
| core_f0 | kHz | 369.1 | 305.8 | 450.9 | natural frequency of the core's section |
| core_q |  | 0.4101 | 0.403 | 0.42 | quality factor of the core's section |
| mirror_f0 | kHz | 2901 | 3266 | 2618 | natural frequency of the mirror's section |
| mirror_q |  | 0.2175 | 0.214 | 0.2207 | quality factor of the mirror's section |
| i0 | uA | 5.515 | 4.249 | 7.687 | mirror output at the core's dark copy current |
| in_white | fA/rtHz | 230 | 208.4 | 262.2 | white input noise (both blocks, 100 Hz to 10 kHz fit) |
| f_corner | Hz | 380.6 | 380.6 | 375.9 | 1/f corner of the input noise |

Model against transistors (the transistors are the whole channel with the extracted blocks):

| Figure | Corner | Transistors | Model | Apart |
|---|---|---|---|---|
| trimmed gain at 10 kHz (A/A) | tt | 99.96 | 99.972 | 0.01 % |
| trimmed gain at 10 kHz (A/A) | ss_cold | 99.387 | 99.407 | 0.02 % |
| trimmed gain at 10 kHz (A/A) | ff_hot | 100.01 | 100.02 | 0.01 % |
| -3 dB bandwidth (kHz) | tt | 146.6 | 147.66 | 0.72 % |
| -3 dB bandwidth (kHz) | ss_cold | 123.16 | 124.59 | 1.16 % |
| -3 dB bandwidth (kHz) | ff_hot | 167.41 | 168.11 | 0.42 % |
| standing current (uA) | tt | 5.5151 | 5.5206 | 0.10 % |
| standing current (uA) | ss_cold | 4.249 | 4.2556 | 0.16 % |
| standing current (uA) | ff_hot | 7.6863 | 7.6908 | 0.06 % |
| input noise at 10 kHz (fA/rtHz) | tt | 233.89 | 234.38 | 0.21 % |
| input noise at 10 kHz (fA/rtHz) | ss_cold | 212.16 | 212.33 | 0.08 % |
| input noise at 10 kHz (fA/rtHz) | ff_hot | 266.01 | 267.09 | 0.41 % |

## Doppler record

The model carries the record that is too long for the transistors. The photodiode bench (70 pF, shot noise off, output at 0.3 V) is driven by 50 nA DC plus 5 nA rms of a random-phase multisine, flat from 20 Hz to 40 kHz (seed 1, 50 ms at 1 MHz, as a PWL source), through the model fitted at each corner by the sign-off run above. The command was `python3 tools/doppler_record.py` (`make doppler`). The output's AC part is referred to the input by the model's gain at 10 kHz, and its first moment, M1 = integral of f P(f) df over 20 Hz to 40 kHz divided by the DC photocurrent squared, is compared with the input's. M1 is the perfusion estimate of laser Doppler flowmetry, so the ratio is what the channel's own roll-off takes from it. The noise figures are the same moments of the model's input-referred noise from `.noise`. All figures on this table come from the model.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model gain at 10 kHz | A/A | 99.97 | 99.41 | 100.02 |
| signal M1 at the input | Hz | 199.1 | 199.1 | 199.1 |
| signal M1 at the output, referred to the input | Hz | 193.8 | 191.7 | 195.0 |
| M1 kept, output over input |  | 0.9738 | 0.9631 | 0.9798 |
| mean Doppler frequency at the input | Hz | 19975 | 19975 | 19975 |
| mean Doppler frequency at the output | Hz | 19772 | 19688 | 19819 |
| input noise over 20 Hz to 40 kHz | pA rms | 47.65 | 43.16 | 54.29 |
| noise M1 | Hz | 0.01726 | 0.01416 | 0.02241 |
| noise M1 over signal M1 |  | 8.67e-05 | 7.11e-05 | 0.000113 |
