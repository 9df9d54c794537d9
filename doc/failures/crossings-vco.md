# Oscillator: range at slow and cold, and at fast and hot at low supply

## Symptom
The oscillator, run with its bias cell at bands 0 and 15 and vint of 0.3 and 0.9 V, gave these ranges against 4.68 to 4.92 GHz:

| Crossing | Lowest (GHz) | Highest (GHz) |
|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs, coil_q 10) | 4.681 | 5.642 |
| fast_hot_low (ff, 1.14 V, 125 C, bcs, coil_q 12) | 4.319 | 4.906 |
| ss_bcs (ss, 1.2 V, 27 C, bcs, coil_q 12) | 4.568 | 5.270 |
| ff_wcs (ff, 1.2 V, 27 C, wcs, coil_q 10) | 4.344 | 5.097 |

The range does not reach down to 4.68 GHz at slow_cold (by 1 MHz) and does not reach up to 4.92 GHz at fast_hot_low (by 14 MHz).

## Likely cause
The tail current follows ibias_vco, which the bias cell delivers as 30.5 µA at slow_cold and 65.6 µA at fast_hot_low instead of 50 µA. The differential swing moves with it (0.63 V peak in band 0 at slow_cold, 0.83 V in band 15 at fast_hot_low), and with it the averaged capacitance of the varactors and pairs. Two single runs with an ideal 50 µA sink and the bias cell's own vvar (1.055 V and 0.985 V) gave 4.535 GHz in band 0 at vint 0.3 V at slow_cold, and 5.008 GHz in band 15 at vint 0.9 V at fast_hot_low, both inside the range. At these two points the tank covers the range when its tail current is right, so the miss is most likely the bias current's.

## Status
Not fixed, this is future work. It goes with the bias current spread (failure note "Bias: output currents and window references at the crossings"). Band overlap was not checked at the crossings, only the two outer bands.

## Run
`make crossings`, crossings slow_cold and fast_hot_low (run folders build/crossings/<crossing>/vco/), and the two ideal-bias runs with `qpll.tuning.run_vco` (use_bias_cell=False, ibias 50 µA), run once outside `make crossings`, whose folders were not kept.
