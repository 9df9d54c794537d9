# qdiv swing falls under 200 mV at 70 % of the ibias_cml line at slow

## Symptom
The qdiv bench now clocks the divider from the oscillator's own tank through qpll_vcobuf, with qpll_vcobuf, qpll_qdiv and qpll_qbuf on the ibias_cml line of qpll_bias. At 70 % of the line's nominal current the divider output swing falls below the 200 mV that the crossings run asks of it at slow:

| Corner | Nominal line (µA) | Swing at 100 % (mV) | Swing at 70 % (mV) | Swing at 150 % (mV) |
|---|---|---|---|---|
| tt | 152.9 | 426 | 268 | 515 |
| slow | 152.2 | 343 | 195 | 380 |
| fast | 141.7 | 384 | 219 | 571 |

With the earlier qpll_qbuf (taps on second0 and second90), whose converters loaded the divider more, the slow corner gave 297, 129 and 329 mV. The divider still divides with quadrature outputs in every case, and the I to Q skew stays within 0.12°. The tank ran at 4.93, 4.99 and 4.85 GHz in band 8 at tt, slow and fast.

## Cause
The divider's own tail current sets the loss, not its clock. In scratch runs of the same chain at slow with the earlier qpll_qbuf, each block's mirror diode was fed its own current (one third of the nominal 152.2 µA, scaled):

| qpll_vcobuf current | qpll_qdiv and qpll_qbuf current | Clock swing (mV) | Divider swing (mV) |
|---|---|---|---|
| 70 % | 70 % | 184 | 124 |
| 100 % | 70 % | 229 | 154 |
| 70 % | 100 % | 188 | 289 |

With 30 % less line current the bench swing at slow falls by 43 % (57 % with the earlier qpll_qbuf), more than the current, so the latches do not switch fully at slow (wcs loads, 1.14 V, 125 °C) and the output is set by how far each latch regenerates in half a clock period. The hold pairs' loop gain was not measured. The qbuf converters receive this swing, and qpll_qbuf loses its phases at slow with 70 % of the line ("qbuf phases fail at slow on the real bias").

## Fix
Mended at the three corners by the resized qpll_vcobuf and the later qpll_qbuf. On the cells of commit 2107986
the 70 % case swings 278, 212 and 253 mV at tt, slow and fast, and divides in every case (`signoff sim
signoff/qpll.toml qdiv`, extracted divider). The crossings, where the line moves by more than 30 %, are not
mended. There the divider still needs a larger tail ratio, hold pairs with more gain, or a line that holds its current over the corners ("Bias: output currents and window references at the crossings").

## Run
`signoff sim signoff/qpll.toml qdiv` at tt, slow and fast, from the schematic, with each qpll_qbuf netlist. The table under Cause is from scratch decks of that bench at slow with ideal currents into each block's mirror diode, band 8 and the window 5 to 8 ns.
