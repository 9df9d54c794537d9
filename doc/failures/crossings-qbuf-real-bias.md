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
Open. The slow and cold case needs more gain ahead of the slicer, or a line that holds its current. The bench must stop when its first operating point fails, count edges with a rounding, and find its operating point at every crossing (for example from `.nodeset` values of the bias cell).

## Run
`make crossings` (build/crossings/<crossing>/qbuf/), and a copy of the fast_hot_low deck run once by hand for the 100 % case, printing the period count less one and the fb_tap edges between the fb_clk edges.
