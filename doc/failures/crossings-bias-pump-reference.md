# Bias: pump reference current at the resistor corners

## Symptom
ibias_cp misses 30 µA ± 10 % at two crossings, while ibias_cp times an rppd of the filter resistor's size stays within 3.5 % of 120 mV at every crossing:

| Crossing | ibias_cp (µA) | Ip R at -40 C (mV) | Ip R at 125 C (mV) |
|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | 26.6 | 115.9 | 117.3 |
| fast_hot_low (ff, 1.14 V, 125 C, bcs) | 32.1 | 116.6 | 118.0 |
| ss_bcs (ss, 1.2 V, 27 C, bcs) | 34.0 | 122.2 | 123.5 |
| ff_wcs (ff, 1.2 V, 27 C, wcs) | 28.0 | 122.6 | 124.1 |

## Cause
The pump reference is the filtered supply divider forced across an rppd, so ibias_cp follows 1/R by design, and the wcs and bcs resistors move it by about 10 %. The filter resistor moves the other way (4375 Ω at slow_cold, 3620 Ω at ss_bcs), so the product that sets the bandwidth holds. The divider follows the supply, so Ip R is about 5 % lower at 1.14 V than at 1.2 V.

## Status
Not a fault of the loop. The ibias_cp criterion of the crossings run is kept as it was, so these two crossings stay listed. The supply dependence of Ip R is left to the trim, which sets k at the supply of its calibration.

## Run
`make crossings` (build/crossings/<crossing>/bias/), the operating point and the temperature sweep of the bias bench.
