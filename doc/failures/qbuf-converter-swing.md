# qbuf converter output does not reach the inverter threshold

## Symptom
With the converter output driving the first inverter directly, ck0 toggled for about 3 ns and then stayed low, and the quad bench found no ck0 edge in its window.

## Cause
The five-transistor converter swings only from its tail node (about 0.4 V) to about 0.8 V at 2.4 GHz. The DC level of that swing drifts as the mirror settles, and the first inverter's threshold sits near the top of it, so a small drift stops the chain.

## Fix
The converter output is AC-coupled (150 fF MIM) into an inverter that is self-biased at its own threshold by a 10 kohm rppd. The slicer then crosses at the middle of the converter swing whatever the converter offset. The slicer needs about 6 ns to settle, so the qbuf and quad benches measure from 6 to 10 ns.

## Run
`signoff sim signoff/qpll.toml qbuf --corner tt` before and after.
