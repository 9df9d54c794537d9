# VCO buffer: swing at slow and cold, and at 70 % of the line

## Symptom
The vcobuf bench, on the oscillator's own tank and the ibias_cml line of qpll_bias, misses the 200 mV swing in these cases:

| Crossing | Line (µA) | Band 8 (mV) | Band 0 (mV) | Band 15 (mV) | 70 % (mV) | 150 % (mV) |
|---|---|---|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | 92.6 | 141.7 | 139.1 | 148.7 | 107.9 | 205.9 |
| ff_wcs (ff, 1.2 V, 27 C, wcs) | 135.0 | 251.0 | 251.6 | 248.6 | 181.0 | 320.4 |

The duty cycle stays within 0.05 % of 50 % in every case, and at fast_hot_low and ss_bcs every swing is above 215 mV.

## Cause
The buffer's swing follows its tail current, which comes from the ibias_cml line. The constant-gm core gives the line 62 % of its nominal 150 µA at slow_cold, so the nominal case there sits below the 70 % case at tt (198 mV on 107 µA). The gain at slow_cold is -10.3 dB against -7.6 dB at tt. The ff_wcs case at 70 % (94.5 µA) is the miss of the note "vcobuf swing under 200 mV on the real tank at 70 % of the line".

## Status
Open. It goes with the bias current spread (note "Bias: output currents and window references at the crossings") and needs either a line that holds its current over the crossings or more tail current or load resistance in qpll_vcobuf.

## Run
`make crossings` (build/crossings/<crossing>/vcobuf/).
