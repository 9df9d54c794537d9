# PFD: a 150 ps reset pulse at slow outruns the pumps

## Symptom

The plan asks for a reset pulse of about 150 ps at the slow corner, against the 205, 287 and 150 ps that qpll_pfd
gives at tt, slow and fast. Every trial that came near it made the pumps' charge near zero error rise far faster
than their static current, and none lowered the charge at zero error.

| Trial (pfd bench, then the pump fit at tt with the IP's drivers) | Reset pulse (ps) | Gain near zero against at 100 ps (pfd bench, slow) | Proportional charge at -150, -20, 0, +20, +150 ps (fC) |
|---|---|---|---|
| committed cell | 205, 287, 150 at tt, slow, fast | 1.03 | -22.2, -4.3, -1.1, +2.4, +21.0 |
| reset NAND, inverter, x discharge and qb pull-up widened | 196 at slow | 1.09 | |
| reset NAND fed by its own inverters from qb, output stages doubled | 125, 175, 91 | 1.18 | -26.9, -7.1, -1.4, +3.9, +23.2 |
| the same without the doubled outputs | 172 at slow | 1.16 | -33.4, -11.8, -3.1, +5.1, +26.2 |
| reset as a NOR of both qb nodes, x discharge 2 µm, qb pull-up 3 µm | 110, 151, 80 | 1.21 | -39.0, -15.0, -5.1, +11.5, +37.5 |

With the NOR the proportional pump's slope near zero is 0.66 fC/ps, 2.6 times its slope over ±150 ps, where the committed cell gives 0.17 and 0.14 fC/ps.

## Cause

The flop that fires second is reset sooner after its own edge than both are at zero error, because the reset
gate is slower when both inputs switch together. At the committed pulse that difference is a few picoseconds of
a pulse the pumps follow. At about 100 ps at tt the short pulse no longer reaches the rail through both pumps'
switch drivers and 20 fF of wire (up peaked at 0.98 V in a 105 ps pulse), so the pump whose pulse is the short
one hardly turns on and its current no longer cancels the other's. The loop's gain near lock would then be 1.6
to 2.6 times the large-signal one, against 1.2 today, which the trim does not see.

## Fix

None yet. qpll_pfd keeps its reset path. A pulse of about 150 ps at slow needs the PFD's output stage and the
pumps' switch drivers to settle in about 100 ps at tt, and a reset gate whose delay does not depend on the order
of its inputs.

## Run

benches/pfd.sp at tt, slow and fast with each trial netlist and internal crossings probed, and the loop model's
pump fit (`qpll/model/blocks.py`, driven by qpll_refbuf and div16 with qpll_refbuf's driver, both inputs on
50 fF) at tt for the trials with charges, outside `signoff` on the corners' headers (schematic). The committed
cell's figures are `signoff sim signoff/qpll.toml pfd` at each corner on commit 6672a41 and its pump fit on the same cells.
