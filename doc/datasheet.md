# hoop-photoamp datasheet

This page is written by `tools/datasheet.py`; edit the generator, not the page.

hoop-photoamp turns a photodiode's current into an output current with a trimmed gain of 100 A/A (33.3 A/A in the low range) for a laser Doppler perfusion probe, on SKY130 with the 1.8 V devices. Every figure below names the run that made it and says whether it comes from the extracted core, the schematic or the Verilog-A model.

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

From `signoff run signoff/photoamp.toml` at commit 2cdebba on 2026-12-20, which ended `SIGNOFF PASS photoamp: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The core is simulated from its drawn layout, extracted by Magic with wiring capacitance; the reference and the mirror are schematics, which is why signoff marks each row "on the schematic". Worst is the value with the least margin over the row's corners, conditions and samples.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trimmed gain at 10 kHz and 50 nA, high range, 70 pF, at 27 C at every process and supply corner | at least 98, at most 102 | 99.059 | A/A | ss_cold temp=27 vdd=1.62 | 99.059 | 100.11 | met on the schematic |
| trimmed gain at 10 kHz and 50 nA, high range, 70 pF, over 0 to 70 C | at least 97, at most 103 | 98.969 | A/A | ss_cold temp=0 | 98.969 | 100.01 | met on the schematic |
| low-range gain at 10 kHz with the high range's trim code, 33.33 A/A within 3% | at least 32.33, at most 34.33 | 32.992 | A/A | ss_cold | 32.992 | 33.293 | met on the schematic |
| chosen trim code stays inside the 5-bit range, so the range covers the untrimmed error | at least 1, at most 30 | 15 |  | tt | 15 | 16 | met on the schematic |
| chosen trim code over the fixed-seed mismatch run | at least 1, at most 30 | 14 |  | tt sample 5 | 14 | 17 | met on the schematic |
| gain at 10 kHz before trim (mid-scale code), printed for the datasheet | no limit | 99.372 | A/A | tt | 98.969 | 99.372 | measured on the schematic (stretch) |
| input-referred noise at 10 kHz and 100 nA, high range, 70 pF, diode shot noise excluded | at most 300 | 267.22 | fA/rtHz | ff_hot | 213.55 | 267.22 | met on the schematic |
| noise_stretch | at most 250 | 235.19 | fA/rtHz | tt | 235.19 | 235.19 | met on the schematic (stretch) |
| -3 dB frequency of the output current, high range, 70 pF | at least 80 | 102.6 | kHz | ss_cold | 102.6 | 143.71 | met on the schematic |
| bandwidth_stretch | at least 100 | 102.6 | kHz | ss_cold | 102.6 | 143.71 | met on the schematic (stretch) |
| phase margin of the transimpedance loop, 4.7 and 70 pF, both ranges | at least 50 | 88.528 | deg | ff_hot cpd=4.7p lowrange=1 | 88.528 | 99.202 | met on the schematic |
| phase margin of the flipped voltage follower's local loop, 4.7 and 70 pF, both ranges | at least 50 | 85.198 | deg | ff_hot cpd=70p lowrange=0 | 85.198 | 86.965 | met on the schematic |
| output current at zero photocurrent, both ranges, output at 0.1 and 0.5 V | at least 2.5, at most 10 | 3.9252 | uA | ss_cold lowrange=1 vout=0.5 | 3.9252 | 7.378 | met on the schematic |
| standing output current over the fixed-seed mismatch run | at least 2.5, at most 10 | 4.2657 | uA | tt lowrange=1 vout=0.5 sample 1 | 4.2657 | 5.6574 | met on the schematic |
| supply current, output included, at full-scale photocurrent in each range | at most 150 | 74.074 | uA | tt lowrange=0 | 74.052 | 74.074 | met on the schematic |
| time from the start of a 10 us supply ramp until the reference current first exceeds half its settled value; the run length if it settles under 0.5 uA | at most 20 | 10.177 | us | ss_cold | 6.3288 | 10.177 | met on the schematic |
| whole channel in transient from power-up, 50 nA DC and 10 kHz signal, mid-scale trim code | at least 95, at most 105 | 99.658 | A/A | tt | 99.658 | 99.658 | met on the schematic |
| whole channel in transient from power-up at every corner, mid-scale trim code | at least 90, at most 110 | 99.371 | A/A | ss_cold | 99.371 | 99.658 | met on the schematic |
| Verilog-A model's trimmed gain at 10 kHz against the transistors at the same corner | at most 2 | 0.3572 | % | ss_cold | 0.2573 | 0.3572 | met on the schematic |
| the model's own trimmed gain at 10 kHz, so that a fault inside one block, which moves the model and the transistors alike, still fails | at least 98, at most 102 | 98.616 | A/A | ss_cold | 98.616 | 99.64 | met on the schematic |
| the model's -3 dB frequency against the transistors', at 50 nA, high range, trimmed code | at most 10 | 1.196 | % | ss_cold | 0.56 | 1.196 | met on the schematic |
| the model's standing current at zero light against the transistors', output at 0.3 V | at most 10 | 1.278 | % | ff_hot | 0.7524 | 1.278 | met on the schematic |
| the model's input-referred noise at 10 kHz and 50 nA against the transistors' | at most 10 | 0.3878 | % | ff_hot | 0.02829 | 0.3878 | met on the schematic |
| standing current at the trimmed code of each mismatch sample at ss_cold, low range, output at 0.5 V | at least 2.5, at most 10 | 3.1307 | uA | ss_cold lowrange=1 vout=0.5 sample 1 | 3.1307 | 4.3812 | met on the schematic |
| trimmed gain at 10 kHz and 100 nA (full scale), high range, 70 pF, over 0 to 70 C | at least 97, at most 103 | 98.826 | A/A | ss_cold temp=0 | 98.826 | 100.18 | met on the schematic |
| follower phase margin at full-scale photocurrent (100 nA high range, 300 nA low range) | at least 50 | 85.198 | deg | ff_hot cpd=70p lowrange=0 | 85.198 | 87.055 | met on the schematic |
| follower phase margin at zero photocurrent | at least 50 | 85.893 | deg | ff_hot cpd=70p lowrange=0 | 85.893 | 87.029 | met on the schematic |
| output excursion beyond the band between its settled levels after lo rises, 50 nA, 70 pF | at most 1 | 0.31877 | uA | ff_hot | 0.17341 | 0.31877 | met on the schematic |
| output excursion beyond the band between its settled levels after lo falls, 50 nA, 70 pF | at most 1 | 0.033718 | uA | ss_cold | 0.021855 | 0.033718 | met on the schematic |
| time from the rising edge of lo until the output stays within 1% of its low-range level | at most 100 | 43.649 | us | tt | 34.019 | 43.649 | met on the schematic |
| time from the falling edge of lo until the output stays within 1% of its high-range level | at most 100 | 35.048 | us | ff_hot | 18.031 | 35.048 | met on the schematic |
| fall of the settled output when lo rises at 50 nA, mid-scale code: 50 nA times 100 less 33.3 A/A, within 10% | at least 3, at most 3.67 | 3.3189 | uA | ff_hot | 3.3189 | 3.3343 | met on the schematic |
| largest deviation of the DC output from its best-fit line over 0 to 100 nA, high range, mid-scale code, in % of the fitted span (slope times 100 nA) | at most 1 | 0.14837 | % | ff_hot | 0.013263 | 0.14837 | met on the schematic |
| largest deviation of the DC output from its best-fit line over 0 to 300 nA, low range, mid-scale code, in % of the fitted span (slope times 300 nA) | at most 1 | 0.14819 | % | ff_hot | 0.012502 | 0.14819 | met on the schematic |
| slope of the best-fit line of the DC output over 0 to 100 nA, high range, mid-scale code, printed for the datasheet | no limit | 99.633 | A/A | tt | 99.37 | 99.633 | measured on the schematic (stretch) |
| slope of the best-fit line of the DC output over 0 to 300 nA, low range, mid-scale code, printed for the datasheet | no limit | 33.173 | A/A | tt | 33.097 | 33.173 | measured on the schematic (stretch) |
| input-referred noise integrated over 20 Hz to 40 kHz at 100 nA, high range, 70 pF, diode shot noise excluded, against 300 fA/rtHz over the band | at most 59.98 | 55.747 | pA | ff_hot | 45.082 | 55.747 | met on the schematic |
| input-referred noise density at 10 Hz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 1269 | fA/rtHz | tt | 1149.9 | 1436.6 | measured on the schematic (stretch) |
| input-referred noise density at 100 Hz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 516.95 | fA/rtHz | tt | 468.12 | 586.21 | measured on the schematic (stretch) |
| input-referred noise density at 1 kHz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 274.92 | fA/rtHz | tt | 248.84 | 313.43 | measured on the schematic (stretch) |
| input-referred noise density at 10 kHz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 235.19 | fA/rtHz | tt | 213.55 | 267.22 | measured on the schematic (stretch) |
| input-referred noise density at 100 kHz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 361.36 | fA/rtHz | tt | 347.24 | 387.11 | measured on the schematic (stretch) |
| input-referred noise density at 1 MHz, 100 nA, high range, 70 pF, diode shot noise excluded, printed for the datasheet | no limit | 2967.5 | fA/rtHz | tt | 2936.8 | 3134.4 | measured on the schematic (stretch) |

From `signoff run signoff/core.toml` at commit 2cdebba on 2026-12-20, which ended `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals`: DRC (KLayout and Magic), LVS and extraction of the drawn core, and the noise row on the whole channel with the extracted core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise at 10 kHz and 100 nA, high range, 70 pF, diode shot noise excluded, from .noise on the extracted core | at most 300 | 267.22 | fA/rtHz | ff_hot | 213.55 | 267.22 | met |
| drawn area of the core, against its 250 x 250 um budget | at most 62500 | 47203 | um2 | the bounding box of core | 47203 | 47203 | met (stretch) |

## Frequency response and noise

Gain from `signoff sim signoff/photoamp.toml curves --corner tt` at commit 2cdebba on 2026-12-20, with the extracted core, code 16, 50 nA.

![gain](plots/gain.png)

Input noise from the noise_spectrum bench of `signoff run signoff/photoamp.toml` at commit 2cdebba, with the extracted core, code 16, 100 nA, high range, diode shot noise excluded: `.noise` from 10 Hz to 1 MHz at 20 points a decade. The band figure is the input noise integrated over the Doppler band, 20 Hz to 40 kHz, from a second sweep in 10 Hz steps; its row holds it to 300 fA/rtHz over the band (59.98 pA).

![noise](plots/noise.png)

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| input noise at 10 Hz | fA/rtHz | 1269 | 1150 | 1437 |
| input noise at 100 Hz | fA/rtHz | 516.9 | 468.1 | 586.2 |
| input noise at 1 kHz | fA/rtHz | 274.9 | 248.8 | 313.4 |
| input noise at 10 kHz | fA/rtHz | 235.2 | 213.6 | 267.2 |
| input noise at 100 kHz | fA/rtHz | 361.4 | 347.2 | 387.1 |
| input noise at 1 MHz | fA/rtHz | 2968 | 3134 | 2937 |
| input noise over 20 Hz to 40 kHz | pA rms | 49.35 | 45.08 | 55.75 |

## DC linearity

From the linearity bench of `signoff run signoff/photoamp.toml` at commit 2cdebba, with the extracted core: the whole channel at DC with the 70 pF photodiode, output at 0.3 V, code 16, swept from 0 to 100 nA in 1 nA steps in the high range and 0 to 300 nA in 3 nA steps in the low range. The deviation is the largest distance of the output from its least-squares line, in % of the fitted span (the slope times 100 nA or 300 nA).

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| DC slope, high range | A/A | 99.63 | 99.37 | 99.42 |
| largest deviation, high range | % of span | 0.0438 | 0.01326 | 0.1484 |
| DC slope, low range | A/A | 33.17 | 33.11 | 33.1 |
| largest deviation, low range | % of span | 0.0433 | 0.0125 | 0.1482 |

## Noise at 10 kHz by block

Input-referred, at tt, 100 nA, high range, 70 pF, from `signoff sim signoff/photoamp.toml curves --corner tt --schematic` at commit 2cdebba, on the schematic netlists, because the extracted core's devices are renumbered and cannot be grouped by name. The total is 235.2 fA/rtHz at a gain of 99.41 A/A from the diode current to the output current. The groups add in power.

| Group | fA/rtHz |
|---|---|
| Rf (twelve units and the trim piece) | 204.1 |
| M1 | 35.6 |
| TIA load and its resistor | 15.2 |
| M2 and its cascode | 54.8 |
| range switch and its gate drive | 0.1 |
| Rg with its trim segments and switches | 50.4 |
| follower sink and its resistor | 48.4 |
| MNfb and its resistor | 33.5 |
| mirror | 49.8 |
| bias block | 25.8 |
| photodiode shunt | 1.3 |
| everything else | 1.0 |

## Trim

Output slope for every code between 40 and 60 nA at 1.8 V and 27 C, from the trim search of `signoff run signoff/photoamp.toml` at tt, commit 2cdebba, with the extracted core. The search picks the code whose slope is nearest 100 A/A, and the gain rows above are measured at that code.

| Code | Slope (A/A) | Code | Slope (A/A) | Code | Slope (A/A) | Code | Slope (A/A) |
|---|---|---|---|---|---|---|---|
| 0 | 109.606 | 8 | 104.408 | 16 | 99.666 | 24 | 95.338 |
| 1 | 108.929 | 9 | 103.792 | 17 | 99.104 | 25 | 94.823 |
| 2 | 108.260 | 10 | 103.184 | 18 | 98.549 | 26 | 94.313 |
| 3 | 107.599 | 11 | 102.583 | 19 | 97.999 | 27 | 93.809 |
| 4 | 106.947 | 12 | 101.989 | 20 | 97.457 | 28 | 93.310 |
| 5 | 106.301 | 13 | 101.401 | 21 | 96.919 | 29 | 92.816 |
| 6 | 105.664 | 14 | 100.821 | 22 | 96.388 | 30 | 92.327 |
| 7 | 105.034 | 15 (chosen) | 100.246 | 23 | 95.861 | 31 | 91.843 |

## Extraction against schematic

Schematic figures from `signoff sim signoff/photoamp.toml trim bandwidth noise --schematic --samples 0`, extracted figures from the sign-off run above, both at commit 2cdebba. The budget is a move of the untrimmed gain under one trim step (0.55 %), at most 3 kHz of bandwidth lost and at most 5 fA/rtHz of noise added. The trimmed gain is not compared, because the trim search reruns on the extraction.

| Figure | Corner | Schematic | Extracted | Change | Budget | Status |
|---|---|---|---|---|---|---|
| untrimmed gain at code 16 | tt | 99.378 | 99.372 | -0.00624 % (moved) | under 0.55 % | within |
| untrimmed gain at code 16 | ss_cold | 98.985 | 98.969 | -0.0156 % (moved) | under 0.55 % | within |
| untrimmed gain at code 16 | ff_hot | 99.293 | 99.289 | -0.00413 % (moved) | under 0.55 % | within |
| -3 dB bandwidth | tt | 124.6 | 123.31 | +1.29 kHz (lost) | at most 3.0 kHz lost | within |
| -3 dB bandwidth | ss_cold | 103.65 | 102.6 | +1.05 kHz (lost) | at most 3.0 kHz lost | within |
| -3 dB bandwidth | ff_hot | 145.23 | 143.71 | +1.52 kHz (lost) | at most 3.0 kHz lost | within |
| input noise at 10 kHz | tt | 235.17 | 235.19 | +0.0127 fA/rtHz (added) | at most 5.0 fA/rtHz added | within |
| input noise at 10 kHz | ss_cold | 213.53 | 213.55 | +0.0251 fA/rtHz (added) | at most 5.0 fA/rtHz added | within |
| input noise at 10 kHz | ff_hot | 267.21 | 267.22 | +0.00952 fA/rtHz (added) | at most 5.0 fA/rtHz added | within |

## Power-up

From `signoff sim signoff/photoamp.toml powerup` at commit 2cdebba, with the extracted core: the whole channel from a 10 us supply ramp at 50 nA and code 16. The settling time runs from the start of the ramp to the last moment the output is more than 1 % away from its final level (the average over the last 50 us of a 4 ms run). Most of it is the nbias filter, whose time constant is 235 us.

| Corner | Final output (uA) | Settled within 1 % after (us) |
|---|---|---|
| tt | 10.107 | 1467 |
| ss_cold | 8.878 | 1588 |
| ff_hot | 12.181 | 1328 |

## Range change

From the range_change bench of `signoff run signoff/photoamp.toml` at commit 2cdebba, with the extracted core: the whole channel at 50 nA and code 16, 70 pF, lo stepped up and back down through 10 kOhm with 5 ns edges. The switch gates ramp over 15 to 40 us, so the switch's channel charge reaches pd as a few nA. The spike is the excursion beyond the band between the settled levels.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| spike after lo rises | uA | 0.2234 | 0.1734 | 0.3188 |
| spike after lo falls | uA | 0.03309 | 0.03372 | 0.02186 |
| settling to 1 % after lo rises | us | 43.65 | 34.02 | 39.34 |
| settling to 1 % after lo falls | us | 32.65 | 18.03 | 35.05 |
| settled step at 50 nA | uA | 3.334 | 3.331 | 3.319 |

## Channel pair

The pair is the second product built from the same blocks: one reference, two channels (each a core and a mirror with an nbias filter of its own), a park node and a select block that puts each of four photodiodes on channel A, on channel B or on the park node through lvt PMOS switches. Its block diagram is in the README. The switch gates, ranges and trim codes are pins of the pair, set by the diode-select register below; the pair's own benches drive them from sources.

| Pin | Kind | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, shared by both channels |
| d0..d3 | analog in | photodiode anodes, cathodes at vdd; each goes to A, to B or to the park node |
| iout_a, iout_b | analog out | each channel's output current into a node held at 0.1 to 0.5 V |
| lo_a, lo_b | digital in | 1 selects a channel's low range |
| trim_a4..trim_a0, trim_b4..trim_b0 | digital in | each channel's static gain code, as the single channel's |
| a0_n..a3_n, b0_n..b3_n, p0_n..p3_n | digital in | switch gates, active low: ak_n joins dk to channel A, bk_n to channel B, pk_n to the park node |

Figures from the pair's benches in `signoff run signoff/photoamp.toml` at commit 2cdebba, with both cores extracted and every other block a schematic. A takes d0 and B takes d1, 70 pF each, unless a row says otherwise. A cell with two figures spans the row's conditions at that corner.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| A's trimmed gain at 10 kHz, 50 nA, 27 C | A/A | 99.95 | 99.06 | 100 |
| B's trimmed gain at 10 kHz, 50 nA, 27 C | A/A | 99.95 | 99.06 | 100 |
| gain match after trim | % | 3.502e-10 | 3.533e-10 | 9.999e-10 |
| A's input noise at 10 kHz, 100 nA | fA/rtHz | 235 | 213.4 | 266.9 |
| B's input noise at 10 kHz, 100 nA | fA/rtHz | 235 | 213.4 | 266.9 |
| on-resistance of d0's switch to A | Ohm | 82.49 | 196.8 | 57.64 |
| on-resistance of d1's switch to B | Ohm | 82.49 | 196.8 | 57.64 |
| A's -3 dB frequency | kHz | 123 | 102.2 | 143.3 |
| B's -3 dB frequency | kHz | 123 | 102.2 | 143.3 |
| A's loop phase margin, 4.7 and 70 pF, both ranges | deg | 89.41 to 97.02 | 89.99 to 97.89 | 89.09 to 100.1 |
| B's loop phase margin, 4.7 and 70 pF, both ranges | deg | 89.41 to 97.02 | 89.99 to 97.89 | 89.09 to 100.1 |
| crosstalk from A's input to B's output, 20 Hz to 40 kHz | dB | -92.79 | -94.05 | -92.63 |
| crosstalk from B's input to A's output, 20 Hz to 40 kHz | dB | -92.79 | -94.05 | -92.63 |
| park less A's input, 0 and 1.2 uA parked | mV | 0.01117 to 22.7 | 0.5346 to 27.26 | -0.5005 to 18.82 |
| park less B's input, 0 and 1.2 uA parked | mV | 0.01117 to 22.7 | 0.5346 to 27.26 | -0.5005 to 18.82 |
| settling to 1 % after a select change, both ranges | us | 6.091 to 6.297 | 7.844 to 7.86 | 4.657 to 5.083 |
| the other channel's excursion, both ranges | uA | 0.00129 to 0.002529 | 0.002169 to 0.002765 | 0.001697 to 0.002113 |
| peak distance of a moved output from its new level | uA | 9.583 to 10.62 | 9.898 to 11.27 | 9.531 to 12.66 |
| reference start-up with three filters charging | us | 8.399 | 10.11 | 6.836 |

Over the 30 fixed-seed mismatch samples at tt, each channel trimmed on its own, the two gains lie 0.021 to 0.509 % apart. The pair draws 146.7 to 146.8 uA at tt with both channels at full scale in either range (outputs included), against 150 uA.

Each move of the select bench changes the switch gates with 2 ns edges from 1 kOhm, as the register's flip-flops would, with the diodes lit at 100, 90, 80, 70 nA (d0 to d3) in the high range. Below are the eight moves at tt in the high range, from the same run; the rows above hold every corner and both ranges. A moved channel's peak is its largest distance from its new level, right after the move, while the step between the park node and the channel's input charges 70 pF through the stage's input.

| Move | A | B |
|---|---|---|
| 1. d2 from park into A, d0 to park | settles in 5.27 us, peak 4.72 uA | held, moves 0.421 nA |
| 2. back: d0 into A, d2 to park | settles in 4.87 us, peak 3.51 uA | held, moves 0.685 nA |
| 3. d3 from park into B, d1 to park | held, moves 0.459 nA | settles in 5.47 us, peak 4.85 uA |
| 4. back: d1 into B, d3 to park | held, moves 0.735 nA | settles in 5.08 us, peak 3.65 uA |
| 5. d0 from A to B and d1 from B to A | settles in 2.34 us, peak 1.02 uA | settles in 2.54 us, peak 0.997 uA |
| 6. back: d0 to A, d1 to B | settles in 2.54 us, peak 0.997 uA | settles in 2.34 us, peak 1.02 uA |
| 7. B's d1 to park, three lit diodes parked | held, moves 0.814 nA | settles in 6.3 us, peak 10.6 uA |
| 8. d1 from park into B past three parked | held, moves 1.29 nA | settles in 4.48 us, peak 8.97 uA |

## Diode-select register

`rtl/select_reg.sv` holds the pair's 18-bit word, shifted in on sclk while cs_n is low and applied on the rising edge of cs_n, with the switch gates held in flip-flops that load the decoded word on that edge. The word, its reset value and the interface timing are in the README.

Testbench and synthesis, from the logic bench of `signoff run signoff/photoamp.toml` at commit 2cdebba (Icarus on the RTL, then Yosys with `read_slang` mapping to sky130_fd_sc_hd):

| Figure | Value | Unit |
|---|---|---|
| checks made by the testbench | 6423 |  |
| failed checks | 0 |  |
| flip-flops after synthesis | 42 |  |
| latches after synthesis | 0 |  |
| cell area of the synthesised netlist (tt library) | 1371.3 | um2 |

Routed block, from the flow bench of the same run: the OpenROAD flow scripts on sky130hd with sclk at 10 MHz and a 5 % derate, then one OpenSTA session for each Liberty corner on the final database and its extracted parasitics.

| Figure | Value | Unit |
|---|---|---|
| setup slack, slow corner (ss, 100 C, 1.60 V) | 37.43 | ns |
| hold slack, slow corner | 0.7351 | ns |
| setup slack, fast corner (ff, -40 C, 1.95 V) | 39.15 | ns |
| hold slack, fast corner | 0.0644 | ns |
| DRC errors after detailed routing | 0 |  |
| nets with antenna violations | 0 |  |
| standard-cell area | 2297 | um2 |

![register layout](plots/register_layout.png)

The pair with its register, from the pair_register bench of the same run: the register runs under d_cosim (Icarus) and drives the pair's pins through 1 kOhm, with both cores extracted and every other block a schematic. After a supply ramp and reset, a word written at 40 us puts the lit diode d2 (50 nA with a 10 nA, 10 kHz signal) on A and the dark d3 on B, and a second word at 2.21 ms swaps them. Each figure is read over the two signal periods before the next write or the end. d0 and d1 carry 100 nA each, so a wrong route would show at an output. The run fails unless every gate, range and trim output showed each word applied and sdo read each word back.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| A's gain at 10 kHz from the lit diode d2, code 16 | A/A | 99.73 | 99.48 | 99.51 |
| B's standing current from the dark diode d3 | uA | 5.146 | 3.933 | 7.238 |
| B's gain from d2 after the swap | A/A | 99.5 | 99.17 | 99.35 |
| A's standing current from d3 after the swap | uA | 5.137 | 3.92 | 7.233 |

## Layout

The drawn core, rendered from `build/gds/core.gds` by `tools/plot_layout.py`. Its area is in the sign-off table of the core above.

![core layout](plots/core_layout.png)

## Behavioural model

`model/photoamp.va` is one Verilog-A module compiled by OpenVAF (`make model`). Its input node sits vsg below vdd through an input resistance rin that steps down to rin_hf above fin. The output current is `i0 + gain * H(s) * iin`, where H is the core's second-order section times the mirror's, and an input-referred noise current with a white part and a 1/f corner sits in parallel with the photodiode.

The model bench (`benches/model.py`, in `signoff run signoff/photoamp.toml` at commit 2cdebba) fits every parameter at each corner from two block runs at the code that the trim search picks there. The core run has the reference and the extracted core, with x loaded by a bench copy of the mirror's MNcopy whose drain current is sensed, and gives the input impedance, the core's gain and section, and its noise. The mirror run has the reference and the mirror schematic, with x driven by a bench copy of MNfb fed from a current source, and gives the mirror's ratio, its section, its noise and i0. Each bench copy's own noise is taken out of its run, since it stands for a device of the other block. The fitted card is then simulated and compared with the whole channel on transistors at the same corner and code, at 50 nA and 70 pF.

| Parameter | Unit | tt | ss_cold | ff_hot | From |
|---|---|---|---|---|---|
| trim code | | 15 | 16 | 15 | the trim search at 1.8 V and 27 C |
| vsg | V | 0.5504 | 0.6644 | 0.4185 | pd below vdd at zero light (core run) |
| rin | kOhm | 4.815 | 5.341 | 4.863 | input resistance at low frequency (core run) |
| rin_hf | kOhm | 3.293 | 3.68 | 2.919 | input resistance above fin (core run) |
| fin | kHz | 200.2 | 183.2 | 219.3 | where the input resistance steps down (core run) |
| gain | A/A | 99.93 | 99.03 | 99.83 | core times mirror at low frequency, at the trimmed code |
| core_f0 | kHz | 330.9 | 274.5 | 404.4 | natural frequency of the core's section |
| core_q |  | 0.3819 | 0.3743 | 0.3922 | quality factor of the core's section |
| mirror_f0 | kHz | 1319 | 1353 | 1292 | natural frequency of the mirror's section |
| mirror_q |  | 0.4126 | 0.4298 | 0.3958 | quality factor of the mirror's section |
| i0 | uA | 5.288 | 3.934 | 7.46 | mirror output at the core's dark copy current |
| in_white | fA/rtHz | 229.8 | 208.2 | 262.1 | white input noise (both blocks, 100 Hz to 10 kHz fit) |
| f_corner | Hz | 384.4 | 385.9 | 380.7 | 1/f corner of the input noise |

Model against transistors (the transistors are the whole channel with the extracted core):

| Figure | Corner | Transistors | Model | Apart |
|---|---|---|---|---|
| trimmed gain at 10 kHz (A/A) | tt | 99.95 | 99.64 | 0.31 % |
| trimmed gain at 10 kHz (A/A) | ss_cold | 98.969 | 98.616 | 0.36 % |
| trimmed gain at 10 kHz (A/A) | ff_hot | 99.88 | 99.623 | 0.26 % |
| -3 dB bandwidth (kHz) | tt | 123.35 | 124.34 | 0.80 % |
| -3 dB bandwidth (kHz) | ss_cold | 102.6 | 103.83 | 1.20 % |
| -3 dB bandwidth (kHz) | ff_hot | 143.79 | 144.6 | 0.56 % |
| standing current (uA) | tt | 5.2343 | 5.2934 | 1.13 % |
| standing current (uA) | ss_cold | 3.9107 | 3.9401 | 0.75 % |
| standing current (uA) | ff_hot | 7.3698 | 7.464 | 1.28 % |
| input noise at 10 kHz (fA/rtHz) | tt | 233.8 | 234.23 | 0.18 % |
| input noise at 10 kHz (fA/rtHz) | ss_cold | 212.08 | 212.14 | 0.03 % |
| input noise at 10 kHz (fA/rtHz) | ff_hot | 265.99 | 267.02 | 0.39 % |

## Doppler record

The model carries the record that is too long for the transistors. The photodiode bench (70 pF, shot noise off, output at 0.3 V) is driven by 50 nA DC plus 5 nA rms of a random-phase multisine, flat from 20 Hz to 40 kHz (seed 1, 50 ms at 1 MHz, as a PWL source), through the model fitted at each corner by the sign-off run above. The command was `python3 tools/doppler_record.py` (`make doppler`). The output's AC part is referred to the input by the model's gain at 10 kHz, and its first moment, M1 = integral of f P(f) df over 20 Hz to 40 kHz divided by the DC photocurrent squared, is compared with the input's. M1 is the perfusion estimate of laser Doppler flowmetry, so the ratio is what the channel's own roll-off takes from it. The noise figures are the same moments of the model's input-referred noise from `.noise`. All figures on this table come from the model.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| model gain at 10 kHz | A/A | 99.64 | 98.62 | 99.62 |
| signal M1 at the input | Hz | 199.1 | 199.1 | 199.1 |
| signal M1 at the output, referred to the input | Hz | 191.5 | 188.3 | 193.4 |
| M1 kept, output over input |  | 0.9620 | 0.9461 | 0.9718 |
| mean Doppler frequency at the input | Hz | 19975 | 19975 | 19975 |
| mean Doppler frequency at the output | Hz | 19679 | 19552 | 19756 |
| input noise over 20 Hz to 40 kHz | pA rms | 47.63 | 43.14 | 54.28 |
| noise M1 | Hz | 0.01723 | 0.01413 | 0.0224 |
| noise M1 over signal M1 |  | 8.66e-05 | 7.1e-05 | 0.000113 |
