# Quadrature buffers on the real bias at the crossings

## Symptom
The qbuf bench (qpll_bias, the oscillator in band 8, qpll_vcobuf and qpll_qdiv on the shared ibias_cml line, div16 and presc on the taps) fails at three crossings:

| Crossing | Line (µA) | 100 % | 70 % | 150 % |
|---|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | 92.6 | ck0 has no rising edge, fb_tap stays at 0 V | operating point not found | duty 56.7 %, rise 49.4 ps, divides by 16 |
| fast_hot_low (ff, 1.14 V, 125 C, bcs) | 207.3 | div16_ok 0 | div16_ok 0 | div16_ok 0 |
| ss_bcs (ss, 1.2 V, 27 C, bcs) | not printed | operating point not found at the start | | |

At fast_hot_low the phases are otherwise inside every criterion (duty 52.0 to 52.1 %, spacing error under 0.006°, rise 38.1 ps). At ff_wcs every case passes.

## Cause
At slow_cold the line gives 62 % of its nominal current, and the divider's output (211 mV of swing in the qdiv bench at this crossing) is not restored to the rails, as the section "Open" of the note "qbuf phases fail at slow on the real bias" describes. With 150 % the phases reach the rails but keep a duty cycle of 56.7 %.

At slow_cold (70 % case) and at ss_bcs (first operating point) ngspice finds no operating point of the deck: gmin and source stepping and the transient operating point all fail, with every node of the bias cell at NaN and the trouble reported at node pd. At ss_bcs the deck goes on without the line current, so its 70 % and 150 % cases ran at the nominal current and printed the nominal figures under their own names. The run counts as failed.

At fast_hot_low the miss is the bench's. div16 sees two fb_clk rising edges in the window, so the bench's count of whole periods is 1, but it forms the count as a mean times a length, which gives 1 - 2.2e-16, and its test "at least one period" then fails and leaves the ratio at 0. A copy of the deck found 16 fb_tap rising edges between the two fb_clk edges.

## Status
Partly mended. The ibias_cml line was rebuilt (note "Bias: an ibias_cml line of vfilt over rppd alone stops the divider at 125 C") and gives 166.7 µA at slow_cold, 226.7 at fast_hot_low, 228.3 at ss_bcs and 185.4 at ff_wcs. With it, in the `make crossings` run that doc/crossings.md records, the qbuf bench meets every criterion at fast_hot_low, ss_bcs and ff_wcs, and at slow_cold in its nominal case (duty 53.41 %, rise 49.14 ps, spacing error 0.031°, div16 divides by 16). The bench counts periods with a rounding and finds its operating point at every crossing with a gmin of 0.1 nS and a 10 GΩ shunt on every node (note "qbuf bench: no operating point at slow_cold, and a run that went on without one"). Still open at slow_cold: with the line at 70 % the duty is 61.9 to 62.0 % and the rise 50.48 ps, and at 150 % ck0 has only 6 rising edges in the window, so the run fails.

## Run
`make crossings` (build/crossings/<crossing>/qbuf/), and a copy of the fast_hot_low deck run once by hand for the 100 % case, printing the period count less one and the fb_tap edges between the fb_clk edges.
