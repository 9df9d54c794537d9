# Loop: feedback edges stop following the oscillator

## Symptom

A 0.3 µs closed-loop run at tt (band 13, vint preset 0.6435 V from the in-IP tuning runs, first PFD error 125 ps) did not lock. The second fb_clk edge came 2560 ps after its reference edge, so the first divided period after div_rst was released was about 9.1 ns instead of 6.67 ns. The pumps then raised vfine to 0.86 V and vint to 0.85 V, the error fell through zero at cycle 15, and it kept falling by 100 to 200 ps a cycle to -5000 ps at cycle 45 although vfine had dropped to 0.30 V and vint to 0.41 V, which should put the oscillator about 190 MHz below 4.8 GHz. The extraction stopped at reference edge 29 because the pairing became ambiguous.

## Cause

Not confirmed. The late error keeps shrinking while both control voltages are at the slow end, so fb_clk is running faster than the oscillator divided by 32. That points at the feedback chain (qpll_qdiv, the fb_tap output of qpll_qbuf, qpll_div16) dropping or adding cycles, for instance a CML divider that lost its clock and runs free, rather than at the pumps or the filter, which move in the right direction. The run saved only the PFD inputs, vint and vfine, so the tank, i/q and fb_tap waveforms still have to be looked at.

## Fix

None yet. The next run should save v(xtop.tank_p), v(xtop.i_p), v(xtop.fb_tap) and fb_clk over the first 50 ns and compare the number of tank cycles between fb_clk edges with 32.

## Run

Scratch 0.3 µs run of the `loop` deck at tt with the PDK header and cells of the `loop` bench.
