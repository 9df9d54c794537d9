# qbuf delay varactors stop the chain at slow

## Symptom
The first sizing of the delay control put the MOS varactor on the slicer's output and the next node of each phase. With 12u/0.5u on each, the range at tt was +37 ps of retard at dly = 0.25 V but only -8.7 ps of advance at dly = 0.95 V. With 24u/0.5u the advance stayed near -8 ps and ck0 lost its cycles at dly = 0.25 V. With 12u/0.5u on all four inner nodes (first to fourth) the advance reached -18.8 ps at tt, but at slow ck0 lost its cycles at dly = 0.25 V and 0.425 V.

## Cause
The channel of an NMOS varactor with its source and drain at dly forms only where the gate is above dly plus its threshold, which at mid is close to the top of the swing. Raising dly can remove only that last part of the load, while lowering it adds load over most of the upper half of the swing, so the retard side is two to three times the advance side at every size. The slicer's output is driven by the self-biased first stage, whose swing is already short at slow, and it cannot charge the full inversion capacitance within half a cycle when dly is low.

## Fix
The slicer's output carries no varactor. The second and fourth nodes (10u/0.5u and 18u/0.5u) move the rising output edge and the third node (14u/0.5u) moves the falling one, so both edges move alike. The fourth node's stage drives twice as hard as the others, so it gets the most gate. The sizes were set for about 13° of advance at fast, where the advance is least.

## Run
The trials used `benches/qbuf_dly_sweep.sp` (qbuf alone on sine inputs at 2.4 GHz, five dly points) at tt, slow and fast with the varactor sizes changed in the netlist. The committed sizes are measured by `benches/qbuf_dly_sweep.sh` and by `signoff sim signoff/qpll.toml qbuf` at each corner, as given in "qbuf delay control".

## Open
The committed sizes still load the chain too much at slow. In the qbuf bench at slow, with dly at vdd/2, the 70 % case's duty rose from 52.6 to 63.6 %, its spacing error from 0.35 to 2.13° and div16 no longer divided within the window, and the 150 % case's spacing error rose from 0.44 to 2.07°. With every dly at 0.25 V, ck0, ck90 and ck270 stopped. The sine-driven sweep did not show this, and the reason (its sines in place of the divider's outputs) was not checked. Smaller varactors cost advance at fast, so the next step is more drive in the second and third stages or a varactor whose channel forms lower in the swing.
