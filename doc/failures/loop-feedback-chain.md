# Loop: disturbed bias starves fb_tap and shifts the oscillator

## Symptom

In the 0.3 µs closed-loop run at tt (band 13, vint preset 0.6435 V), the first fb_clk period after div_rst was released lasted 9.101 ns, so the PFD saw its second feedback edge 2560 ps late. After that the period stayed between 6.445 and 6.571 ns and changed smoothly with vint and vfine. It never came back above the 6.667 ns reference period, although vfine fell to 0.32 V and vint to 0.43 V.

An 18 ns repeat of that run, with the feedback chain probed, gave these counts in the 9.101 ns period:

| Node | Rising edges | Expected from the tank |
|---|---|---|
| tank (differential) | 44 | |
| I (i_p - i_n) | 22 | 22 |
| fb_tap | 22 | 22 |
| div16 first stage (ck2) | 8 | 11 |

The quadrature divider and qpll_qbuf counted correctly, and the first TSPC stage of qpll_div16 stopped toggling from 8.72 to 12.07 ns, which drops 6 fb_tap cycles (2.46 ns). In that window, fb_tap swung from 0 V to only 0.80 to 0.85 V and was above vdd/2 for 26 % of the time. With its bias settled, fb_tap swings from 0 V to 1.17 V with a 50 % duty cycle.

## Cause

The transient of the `loop` bench starts with `uic` from stored node voltages. This leaves the bias cell far from its operating point, and it then takes longer than the whole start-up sequence to settle. In a 60 ns run of the same deck with the pumps disabled, the bias nets settled as follows:

| Net | Stored point | 4 ns | 20 ns | 56 ns |
|---|---|---|---|---|
| ibias_cml (V) | 0.481 | 0.672 | 0.600 | 0.544 |
| ibias_vco (V) | 0.561 | 0.415 | 0.425 | 0.476 |
| ibias_cp (V) | 0.421 | 0.592 | 0.527 | 0.477 |
| vvar (V) | 1.022 | 0.944 | 0.959 | 0.978 |

Two effects follow from this.

At ibias_cml near 0.65 V, the CML blocks run at an estimated three times their nominal current, and the fb_tap output of qpll_qbuf loses its swing. The smallest deck that shows it contains the bias cell, the oscillator and coil, qpll_vcobuf, qpll_qdiv, qpll_qbuf with its spines and lane loads, and qpll_div16, with vint and vfine held by sources (band 13, vint 0.66 V, vfine 0.655 V). It divides by exactly 32 at its own operating point. When an extra 300 µA is fed into ibias_cml (0.629 V), fb_tap swings only from 0 to 0.4 V and fb_clk stops after its first edge, although ck0 keeps toggling. With 800 µA (0.785 V), fb_tap stays at 0 V.

At 300 µA, the swing at the slicer input (slice0) falls from 360 mV to 180 mV. second0 then swings only from 0.37 to 1.03 V around a mean of 0.71 V, and the 1 µm / 2 µm tap inverter on second0 stays mostly low. ck0 is two inverters further down and still toggles rail to rail, but it is high for 74 % of the time. fb_tap is taken at the point in the slicer chain that has the least gain behind it.

In the closed-loop run the swing lay just at the edge where the first div16 stage fails. In the 60 ns run with the pumps disabled, fb_tap reached 0.89 V and div16 counted 32 in each of its eight periods.

The disturbed bias also slows the oscillator. At the same band and control voltages, the closed-loop run gave 4.85 GHz at 10 to 12 ns, whereas the held-control deck at its own operating point gave 5.089 GHz. In the 60 ns run with the pumps disabled, the oscillator frequency rose by 27 MHz from 20 to 56 ns while vfine was nearly constant, so the frequency was still drifting up as the bias settled. The 16 ns in-IP tuning runs of the bench therefore measure a transient frequency, and the band and vint preset are chosen too high. This is also why the oscillator alone appeared about 190 MHz faster than inside the IP (Lock runs, Transistor run). In band 8 at vint 0.6 V, the bench's tuning run gave 4.624 GHz inside the IP, and the oscillator alone gave 4.803 GHz. Inside the IP started from a real operating point (see Fix), it ran at 4.816 GHz with vfine at 0.61 V.

The later runaway is a frequency problem, not a counting problem. At the end of the 0.3 µs run, the feedback period of 6.571 ns corresponds to 4.870 GHz divided by 32. The held-control deck in band 13 runs at 4.868 GHz with vfine at 0.30 V and vint at 0.41 V, and at 5.205 GHz with 0.86 V and 0.85 V, dividing by exactly 32 in both. Band 13 therefore cannot reach 4.8 GHz once the bias has settled, and the loop keeps slipping.

The following were not shown. The runs did not follow the bias to its final value in the full IP. They did not identify which internal nodes of qpll_bias cause the disturbance. They did not show the frequency drift over the whole 0.3 µs run. They did not probe the converter outputs (conv0, conv180), so the reason why the converter swing shrinks at high bias is not shown. The match at the end of the 0.3 µs run supports division by 32 from cycle 2 onwards, but only the first two fb_clk edges were probed directly in the closed loop.

## Fix

1. Start the loop from a real operating point. Replacing `uic` and the stored `.ic` lines with `.nodeset` lines, and keeping an `.ic` only on vint, let ngspice solve the whole IP directly at tt (no gmin or source stepping) and start the transient from it. The slow and fast corners have not been tried. In a 20 ns run of that deck with the pumps disabled (band 13, vint 0.6435 V), ibias_cml stayed at 0.481 V, ibias_vco at 0.560 V and vvar at 1.04 V. fb_tap swung 0 to 1.17 V with a 50 % duty cycle, every period counted 32, 16 and 16, and the 130 mV lift of vfine at the start was gone (vfine 0.618 V at 4 ns against vrest 0.608 V). The oscillator ran at 5.05 GHz, so band 13 is far too high. The same start in band 8 with vint at 0.6 V gave 4.816 GHz with the same clean bias and fb_tap, so the lock point lies in band 8 near that vint. The tuning runs and the start run of the bench must be repeated from this start.
2. Give fb_tap margin, so that div16 still sees rail-to-rail edges when the bias is off. Moving the 1 µm / 2 µm tap inverter from second0 to third0 is not enough. With 300 µA extra in ibias_cml, fb_tap then sat between 0.71 and 1.23 V, and fb_clk again stopped after its first edge. Keep the converter swing up over the bias range, or take fb_tap from a node that is restored to the rails, such as ck0. Add a qpll_qbuf bench case that checks the fb_tap swing and duty cycle with ibias_cml at 70 % and 150 % of nominal. No working version of this part has been run.

Note that this operating point differs from the stored one, which ngspice reached only by its pseudo-transient fallback after gmin and source stepping had failed. It has vrest at 0.608 V instead of 0.560 V and vvar at 1.063 V instead of 1.022 V, and the runs did not establish which of the two the bias cell settles to from power-up.

## Run

Scratch runs at tt with the header and cells of the `loop` bench, a 4 ps maximum step and trapezoidal integration:

- The `loop` deck for 18 ns with the chain probed.
- The same deck for 60 ns with pump_en low.
- The same deck for 20 ns with pump_en low, started from `.nodeset` instead of `uic` (bands 13 and 8).
- Held-control decks of the oscillator-to-div16 chain for 20 to 40 ns (band 8 at 0.6 V, and band 13 at four pairs of vint and vfine), with and without the extra ibias_cml current, and once with the fb_tap inverter moved to third0 in a copy of the cells.
