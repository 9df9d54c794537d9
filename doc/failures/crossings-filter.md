# Loop filter: zero at the bcs crossings, and the slow and cold run

## Symptom
The filter bench, loaded with qpll_vco in band 8, gave these figures against a zero of at most 560 kHz, a pole of at least 9 MHz and fc of 1.3 to 4 MHz at k = 20:

| Crossing | R (Ω) | C on vint (pF) | Kp (MHz/V) | Ki (MHz/V) | Zero (kHz) | Pole (MHz) | fc (MHz) |
|---|---|---|---|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | 4375 | 22.4 | 965 | 345 | 416 | 11.3 | 2.94 |
| fast_hot_low (ff, 1.14 V, 125 C, bcs) | 3696 | 18.6 | 542 | 217 | 659 | 13.4 | 1.40 |
| ss_bcs (ss, 1.2 V, 27 C, bcs) | 3620 | 18.6 | 621 | 246 | 671 | 14.3 | 1.56 |
| ff_wcs (ff, 1.2 V, 27 C, wcs) | 4415 | 22.6 | 787 | 296 | 428 | 10.3 | 2.42 |

At slow_cold the deck also printed "Error: no oscillation at vfine 0.64 V", so the run counts as failed although its figures are inside their criteria.

## Cause
The zero is Ki Ii / (2π Kp Ip R C). It is already 528 kHz at tt (listed in the pending items), and the bcs passives take about 10 % off both R and the MIM C, which raises it by about a quarter. Ki/Kp is 0.40 at both bcs crossings against 0.38 at tt.

The error at slow_cold comes from the deck's guard, not the oscillator. The bench counts tank cycles from the start of the run and asks that cycle 45 fall after 8.5 ns. At slow_cold band 8 runs at 5.16 GHz (vfine 0.56 V) and 5.23 GHz (vfine 0.64 V) with 0.46 to 0.48 V of amplitude, so cycle 45 falls at 8.36 ns in the second run. At tt band 8 runs at 4.93 GHz and cycle 45 falls after 9 ns.

## Status
Open. The zero needs a smaller Ki/Kp ratio or a larger C, as the pending item on the loop zero says, and the bench should place its window by time after the vfine step rather than by a cycle count from zero.

## Run
`make crossings` (build/crossings/<crossing>/filter/), and a copy of the slow_cold deck run once by hand that printed the first, 45th and 58th rising crossings of the tank at vfine 0.56 and 0.64 V.
