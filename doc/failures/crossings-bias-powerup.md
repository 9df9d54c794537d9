# Bias: vvar and the tail gate settle late after power-up at slow and cold

## Symptom
In the bias bench's power-up case (supply ramp over 1 µs, pd released 0.1 µs later, fast_start for 1 µs after that) two outputs settle to within 1 mV long after the 2 µs that the start-up sequence allows from pd release, at the slow_cold crossing (ss, 1.14 V, -40 C, wcs) alone:

| Output | slow_cold (µs) | fast_hot_low (µs) | ss_bcs (µs) | ff_wcs (µs) |
|---|---|---|---|---|
| vvar | 49.8 | 0.64 | 0.83 | 0.79 |
| tail mirror gate | 7.65 | 1.15 | 0.97 | 0.90 |
| vrest | 0.64 | 1.00 | 0.42 | 0.77 |
| ibias_cp | 1.40 | 0.47 | 0.75 | 0.69 |

## Cause
The core is still settling when fast_start opens the filter resistors. Waveforms of the powered-up copy at slow_cold, as offsets from their end values:

| Time after pd release | vvar diode node | vvar | Tail diode node | Tail gate |
|---|---|---|---|---|
| 0.5 µs | -599 mV | -644 mV | +102 mV | +206 mV |
| 0.9 µs | -78 mV | -100 mV | +18.5 mV | +41 mV |
| 1.0 µs (fast_start ends) | -20 mV | -25 mV | +12.4 mV | +24 mV |
| 1.4 µs | -0.2 mV | -24.7 mV | +0.8 mV | +19.9 mV |
| 8.9 µs | -0.1 mV | -17.0 mV | 0 | +0.6 mV |

The vvar diode node slews up at about 1.2 V/µs, because the source that charges it follows the constant-gm core, which gives 62 % of its nominal current at this crossing (ibias_cml 92.6 µA). It reaches its value about 1 µs after pd release, just as fast_start ends, and vvar is left 25 mV low. Behind 1.6 MΩ with its own 5 pF and the oscillator's 7 pF the remainder decays with a time constant of about 19 µs. The tail gate is left 24 mV high and settles behind its 100 kHz filter. This is the effect of the note "Bias: slow core start at the slow corner" (2.44 µs at slow), with less current and therefore less margin.

## Status
Fixed. The note "Bias: the pump reference comes up after fast start at ss, 1.14 V and -40 °C" gives the repair of vvar and of the tail, which since this run takes its current from the pump reference; with pd released 20 µs after the supply ramp and fast_start driven as qpll_ctrl drives it (note "Bias bench: fast_start held high in power-down"), every output of the power-up case now settles within 1.45 µs of pd release at the four crossings (the tail gate at slow_cold).

## Run
`make crossings` (build/crossings/<crossing>/bias/), and a copy of the slow_cold deck run once by hand with vvar, the tail gate and the cell's internal nodes of the powered-up copy written every 10 ns.
