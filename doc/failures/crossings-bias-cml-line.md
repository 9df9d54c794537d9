# Bias: an ibias_cml line of vfilt over rppd alone stops the divider at 125 C

## Symptom
An earlier cut of the line forced vfilt across 39.7 kΩ of rppd (RCL1 to RCL5, 2 µm wide) through MPRL and mirrored that current ten times into ibias_cml. It gave 153.6, 130.7 and 180.7 µA at tt, slow and fast and 133 µA at slow_cold (bias bench, schematic). With the line at 70 %, qpll_qdiv did not divide at slow (6.8 mV of swing, skew -25.5°) and stalled at 0.01 mV at fast_hot_low, and qpll_vcobuf swung 199.3 mV at slow (qdiv and vcobuf benches, schematic).

## Cause
The divider's latches need loop gain, not swing, at 125 °C. Scratch copies of the qdiv and vcobuf benches, with the bias cell of the constant-gm line and the line set by the bench's own iline, band 8 and the window 5 to 8 ns, gave these figures (schematic divider):

| Bench | Crossing or corner | Line (µA) | Swing (mV) | Divides |
|---|---|---|---|---|
| qdiv | slow | 100, 115, 130 | 169, 271, 321 | yes |
| qdiv | fast_hot_low | 105, 130, 138 | 0.0006, 3.7, 296 | no, late, late (period 1 % off) |
| qdiv | fast_hot_low | 150, 170, 190 | 343, 392, 415 | yes |
| qdiv | ss_bcs | 100, 120 | 175, 280 | yes |
| qdiv | slow_cold | 75, 95 | 135, 244 | yes |
| qdiv | fast | 90 | 206 | yes |
| qdiv | tt | 105 | 276 | yes |
| vcobuf | slow_cold | 90, 110 | 170, 200.4 | |
| vcobuf | ff_wcs | 100 | 236 | |

At fast_hot_low the divider needs about 145 µA in its 70 % case, so about 207 µA of nominal line, and at slow about 105 µA, so 150 µA. Both sit where the constant-gm line put them, since a current of 1/(µ R²) holds gm R of the latch pairs. A line of vdd/2 over rppd follows 1/R and the supply, so at 1.14 V and bcs it gives only 1.05 times its typical current at fast_hot_low. At slow_cold the need comes from qpll_vcobuf instead: the oscillator's tail, still fed by the constant-gm core, leaves the tank small at -40 °C, and the buffer needs 110 µA at 70 % to reach 200 mV, so about 160 µA of nominal line.

## Fix
The line is now the sum of two shares. MPRL sets 16.5 µA by vfilt across 36.6 kΩ of rppd and MPCML copies it ten times, which holds the cold crossings. MPCG adds four units (40 µA) of the constant-gm core, which rise with heat and keep the latch gain at 125 °C. The line gives 204.8 µA at tt, 180.0 at slow, 230.8 at fast, 166.7 at slow_cold, 226.7 at fast_hot_low, 228.3 at ss_bcs and 185.4 at ff_wcs (operating point of the cell with the three CML mirror diodes, schematic). The crossings run now holds ibias_cml to 204.8 µA ± 10 %, the line's figure at tt, in place of the 150 µA of the earlier line, and the CML blocks draw about a third more at tt (qbuf bench at tt with `signoff sim`, schematic: 10.64 mW against 10.2 on the earlier line). In the `make crossings` run that doc/crossings.md records, qpll_vcobuf and qpll_qdiv meet every criterion at all four crossings, in their 70 and 150 % cases too, and the quad run without mismatch gives a spacing error of 0.027, 0.003, 0.011 and 0.004° at slow_cold, fast_hot_low, ss_bcs and ff_wcs with every duty from 51.4 to 53.4 %. The qbuf bench still misses its 70 and 150 % cases at slow_cold (note "Quadrature buffers on the real bias at the crossings"), and the line itself spans 166.7 to 228.3 µA over the crossings, outside the ± 10 % held for it at slow_cold, fast_hot_low and ss_bcs, since its heat-rising share is there on purpose.

## Run
Scratch copies of the qdiv and vcobuf benches with the line set by iline, then the vcobuf, qdiv, qbuf and bias benches at the crossings through the functions of benches/crossings.py (build/crossings_h1/) and with `signoff sim` at tt, slow and fast; then `make crossings` (run as `python3 benches/crossings.py --processes 6`).
