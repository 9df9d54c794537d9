# vcobuf swing under 200 mV on the real tank at 70 % of the line

## Symptom
On the oscillator's own tank the VCO buffer swings less than it did on the ideal 0.8 V sine through 50 Ω, and at 70 % of the ibias_cml line's nominal current it falls below the 200 mV that the crossings run asks of it at slow and fast:

| Corner | Old bench, ideal drive (mV) | Tank, 100 % (mV) | Tank, 70 % (mV) | Tank, 150 % (mV) | Gain at 100 % (dB) |
|---|---|---|---|---|---|
| tt | 313 | 274 | 198 | 360 | -7.6 |
| slow | 293 | 219 | 181 | 265 | -8.4 |
| fast | 305 | 257 | 187 | 358 | -8.2 |

The duty cycle stays within 0.1 % of 50 % in every case, and qpll_qdiv divides on this clock in every case of its own bench.

## Cause
The tank swings about 0.66 V peak differential at tt, 0.58 V at slow and 0.66 V at fast in band 8 (the buffer's swing divided by its gain), not the 0.8 V of the old drive. The buffer's output then follows its tail current, which falls with the line. The divider's own tail current, not this clock swing, sets the divider's swing ("qdiv swing collapses at 70 % of the ibias_cml line at slow").

## Fix
The resize of qpll_vcobuf for the quadrature spacing (attempt 3 in the quadrature page) also mended this at the
three corners. On the cells of commit 2107986 the 70 % case swings 247, 225 and 232 mV at tt, slow and fast
(`signoff sim signoff/qpll.toml vcobuf`, schematic). At the crossings, where the line itself moves by more than
30 %, the buffer still misses; that stays with the crossings page and its pending row.

## Run
`signoff sim signoff/qpll.toml vcobuf` at tt, slow and fast, from the schematic, before and after the bench was moved onto the tank and the line.
