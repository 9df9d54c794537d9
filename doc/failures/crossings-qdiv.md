# Divider: 70 % of the line at slow and cold and at fast and hot

## Symptom
The qdiv bench, clocked from the oscillator's own tank through qpll_vcobuf, misses in its 70 % case at two crossings:

| Crossing | Line at 70 % (µA) | Swing (mV) | I/Q skew (°) | divides_bias70_ok |
|---|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | 64.8 | 0.006 | 10.65 | 1 |
| fast_hot_low (ff, 1.14 V, 125 C, bcs) | 145.1 | 307.1 | 0.08 | 0 |

The nominal and 150 % cases divide in quadrature at every crossing, and the nominal swing is 211 mV at slow_cold.

## Cause
At slow_cold the 70 % case gets 43 % of the nominal 150 µA, because the line itself is at 62 %, and the divider stops: its output is 6 µV. The bench still reports that it divides, because its test of the period and the skew does not ask for a swing, and the crossings of that residual follow the clock. The swing and skew criteria catch it.

At fast_hot_low the divider divides but starts late. Its output grows from 4 mV at 2 ns to 143 mV at 5 ns and 298 mV at 6 ns, while the tank is already settled at 0.68 V. During the growth the output phase moves, and the I period runs 425.5, 425.6, 425.8, 426.5, 428.4, 432.7, 434.2, 428.3 and 425.8 ps against twice the tank period of 212.7 ps. The bench measures the first three I periods after 5 ns, which are 1.5 % long, against its 1 % tolerance. After 7 ns the period is exactly twice the tank's.

## Status
Open. The stop at slow_cold goes with the line's current spread (note "qdiv swing falls under 200 mV at 70 % of the ibias_cml line at slow"). The late start at fast_hot_low needs either more regeneration from the divider's balanced state at 125 C or a later window in the bench, and the bench's division test should also ask for a swing.

## Run
`make crossings` (build/crossings/<crossing>/qdiv/), and a copy of the fast_hot_low deck run once by hand for the 70 % case with the tank, clock and I and Q outputs written out.
