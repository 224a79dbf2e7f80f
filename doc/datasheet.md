# hoop-photoamp datasheet

This page is written by `tools/datasheet.py`; edit the generator, not the page.

## Figures against the specification

From `signoff run signoff/photoamp.toml` at commit 346d950 on 2026-12-19, which ended `SIGNOFF OPEN photoamp (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. The core is simulated from its drawn layout, extracted by Magic with wiring capacitance; the reference and the mirror are schematics, which is why signoff marks each row "on the schematic". Worst is the value with the least margin over the row's corners, conditions and samples.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| trimmed gain at 10 kHz and 50 nA, high range, 70 pF, at 27 C at every process and supply corner | at least 98, at most 102 | 99.074 | A/A | ss_cold temp=27 vdd=1.62 | 99.074 | 100.18 | met on the schematic |
| trimmed gain at 10 kHz and 50 nA, high range, 70 pF, over 0 to 70 C | at least 97, at most 103 | 98.976 | A/A | ss_cold temp=0 | 98.976 | 100.53 | met on the schematic |
| low-range gain at 10 kHz with the high range's trim code, 33.33 A/A within 3% | at least 32.33, at most 34.33 | 32.994 | A/A | ss_cold | 32.994 | 33.482 | met on the schematic |
| chosen trim code stays inside the 5-bit range, so the range covers the untrimmed error | at least 1, at most 30 | 16 |  | tt | 15 | 16 | met on the schematic |
| chosen trim code over the fixed-seed mismatch run | at least 1, at most 30 | 14 |  | tt sample 5 | 14 | 17 | met on the schematic |
| gain at 10 kHz before trim (mid-scale code), printed for the datasheet | no limit | 99.423 | A/A | tt | 98.976 | 99.919 | measured on the schematic (stretch) |
| input-referred noise at 10 kHz and 100 nA, high range, 70 pF, diode shot noise excluded | at most 300 | 266.85 | fA/rtHz | ff_hot | 213.52 | 266.85 | met on the schematic |
| noise_stretch | at most 250 | 235.09 | fA/rtHz | tt | 235.09 | 235.09 | met on the schematic (stretch) |
| -3 dB frequency of the output current, high range, 70 pF | at least 80 | 102.6 | kHz | ss_cold | 102.6 | 143.39 | met on the schematic |
| bandwidth_stretch | at least 100 | 102.6 | kHz | ss_cold | 102.6 | 143.39 | met on the schematic (stretch) |
| phase margin of the transimpedance loop, 4.7 and 70 pF, both ranges | at least 50 | 88.528 | deg | ff_hot cpd=4.7p lowrange=1 | 88.528 | 99.202 | met on the schematic |
| phase margin of the flipped voltage follower's local loop, 4.7 and 70 pF, both ranges | at least 50 | 85.199 | deg | ff_hot cpd=70p lowrange=0 | 85.199 | 86.966 | met on the schematic |
| output current at zero photocurrent, both ranges, output at 0.1 and 0.5 V | at least 2.5, at most 10 | 3.9246 | uA | ss_cold lowrange=1 vout=0.5 | 3.9246 | 7.3748 | met on the schematic |
| standing output current over the fixed-seed mismatch run | at least 2.5, at most 10 | 4.2625 | uA | tt lowrange=1 vout=0.5 sample 1 | 4.2625 | 5.6554 | met on the schematic |
| supply current, output included, at full-scale photocurrent in each range | at most 150 | 74.079 | uA | tt lowrange=0 | 74.058 | 74.079 | met on the schematic |
| time from the start of a 10 us supply ramp until the reference current first exceeds half its settled value; the run length if it settles under 0.5 uA | at most 20 | 10.177 | us | ss_cold | 6.7822 | 10.177 | met on the schematic |
| whole channel in transient from power-up, 50 nA DC and 10 kHz signal, mid-scale trim code | at least 95, at most 105 | 99.702 | A/A | tt | 99.702 | 99.702 | met on the schematic |
| whole channel in transient from power-up at every corner, mid-scale trim code | at least 90, at most 110 | 99.383 | A/A | ss_cold | 99.383 | 100.09 | met on the schematic |
| Verilog-A model's trimmed gain at 10 kHz against the transistors at the same corner | at most 2 |  | % |  |  |  | not measured |
| standing current at the trimmed code of each mismatch sample at ss_cold, low range, output at 0.5 V | at least 2.5, at most 10 | 3.1301 | uA | ss_cold lowrange=1 vout=0.5 sample 1 | 3.1301 | 4.3809 | met on the schematic |
| follower phase margin at full-scale photocurrent (100 nA high range, 300 nA low range) | at least 50 | 85.199 | deg | ff_hot cpd=70p lowrange=0 | 85.199 | 87.056 | met on the schematic |
| follower phase margin at zero photocurrent | at least 50 | 85.894 | deg | ff_hot cpd=70p lowrange=0 | 85.894 | 87.03 | met on the schematic |
| output excursion beyond the band between its settled levels after lo rises, 50 nA, 70 pF | at most 1 | 0.3199 | uA | ff_hot | 0.17344 | 0.3199 | met on the schematic |
| output excursion beyond the band between its settled levels after lo falls, 50 nA, 70 pF | at most 1 | 0.033719 | uA | ss_cold | 0.021958 | 0.033719 | met on the schematic |
| time from the rising edge of lo until the output stays within 1% of its low-range level | at most 100 | 43.649 | us | tt | 34.019 | 43.649 | met on the schematic |
| time from the falling edge of lo until the output stays within 1% of its high-range level | at most 100 | 35.048 | us | ff_hot | 18.031 | 35.048 | met on the schematic |
| fall of the settled output when lo rises at 50 nA, mid-scale code: 50 nA times 100 less 33.3 A/A, within 10% | at least 3, at most 3.67 | 3.3316 | uA | ss_cold | 3.3316 | 3.3362 | met on the schematic |

From `signoff run signoff/core.toml` at commit 346d950 on 2026-12-19, which ended `SIGNOFF PASS core: 6 passed; not applicable: lef, rebuilt, goals`: DRC (KLayout and Magic), LVS and extraction of the drawn core, and the noise row on the whole channel with the extracted core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| input-referred noise at 10 kHz and 100 nA, high range, 70 pF, diode shot noise excluded, from .noise on the extracted core | at most 300 | 266.85 | fA/rtHz | ff_hot | 213.52 | 266.85 | met |
| drawn area of the core, against its 250 x 250 um budget | at most 62500 | 47203 | um2 | the bounding box of core | 47203 | 47203 | met (stretch) |

## Frequency response and noise

From `signoff sim signoff/photoamp.toml curves --corner tt` at commit 346d950 on 2026-12-19, with the extracted core, code 16.

![gain](plots/gain.png)

![noise](plots/noise.png)

## Noise at 10 kHz by block

Input-referred, at tt, 100 nA, high range, 70 pF, from `signoff sim signoff/photoamp.toml curves --corner tt --schematic` at commit 346d950, on the schematic netlists, because the extracted core's devices are renumbered and cannot be grouped by name. The total is 235.1 fA/rtHz at a gain of 99.49 A/A from the diode current to the output current. The groups add in power.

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
| mirror | 49.4 |
| bias block | 25.8 |
| photodiode shunt | 1.3 |
| everything else | 1.0 |

## Extraction against schematic

Schematic figures from `signoff sim signoff/photoamp.toml trim bandwidth noise --schematic --samples 0`, extracted figures from the sign-off run above, both at commit 346d950. The budget is a move of the untrimmed gain under one trim step (0.55 %), at most 3 kHz of bandwidth lost and at most 5 fA/rtHz of noise added. The trimmed gain is not compared, because the trim search reruns on the extraction.

| Figure | Corner | Schematic | Extracted | Change | Budget | Status |
|---|---|---|---|---|---|---|
| untrimmed gain at code 16 | tt | 99.429 | 99.423 | -0.00624 % (moved) | under 0.55 % | within |
| untrimmed gain at code 16 | ss_cold | 98.992 | 98.976 | -0.0156 % (moved) | under 0.55 % | within |
| untrimmed gain at code 16 | ff_hot | 99.923 | 99.919 | -0.0044 % (moved) | under 0.55 % | within |
| -3 dB bandwidth | tt | 124.58 | 123.29 | +1.29 kHz (lost) | at most 3.0 kHz lost | within |
| -3 dB bandwidth | ss_cold | 103.65 | 102.6 | +1.05 kHz (lost) | at most 3.0 kHz lost | within |
| -3 dB bandwidth | ff_hot | 144.89 | 143.39 | +1.51 kHz (lost) | at most 3.0 kHz lost | within |
| input noise at 10 kHz | tt | 235.08 | 235.09 | +0.0127 fA/rtHz (added) | at most 5.0 fA/rtHz added | within |
| input noise at 10 kHz | ss_cold | 213.49 | 213.52 | +0.025 fA/rtHz (added) | at most 5.0 fA/rtHz added | within |
| input noise at 10 kHz | ff_hot | 266.84 | 266.85 | +0.00967 fA/rtHz (added) | at most 5.0 fA/rtHz added | within |

## Power-up

From `signoff sim signoff/photoamp.toml powerup` at commit 346d950, with the extracted core: the whole channel from a 10 us supply ramp at 50 nA and code 16. The settling time runs from the start of the ramp to the last moment the output is more than 1 % away from its final level (the average over the last 50 us of a 4 ms run). Most of it is the nbias filter, whose time constant is 235 us.

| Corner | Final output (uA) | Settled within 1 % after (us) |
|---|---|---|
| tt | 10.108 | 1467 |
| ss_cold | 8.878 | 1589 |
| ff_hot | 12.198 | 1328 |

## Layout

The drawn core, rendered from `build/gds/core.gds` by `tools/plot_layout.py`. Its area is in the sign-off table of the core above.

![core layout](plots/core_layout.png)
