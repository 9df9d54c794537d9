# qbuf bench: no operating point at slow_cold, and a run that went on without one

## Symptom
At the slow_cold crossing (ss, 1.14 V, -40 °C, wcs) the qbuf bench found no first operating point: dynamic and
true gmin stepping, source stepping and the transient operating point all failed, with the trouble reported at
node pd. The deck went on. Without the line current its 70 and 150 % cases ran at the nominal line and printed
the nominal figures under their own names, and a case whose transient had failed measured the vectors of no run
and printed a spacing error of 0. The run still exited 1.

## Cause
The whole chain (bias cell, oscillator, vcobuf, qdiv, qbuf, div16 and the prescaler) has no operating point that
Newton's stepping methods find at that crossing, with the present bias cell and with the earlier one alike, as
for the whole IP in the loop bench ("Loop: operating point of the whole IP lost after the bias rework"). Holding
the prescaler's enable low at the operating point did not help. The deck read the line current and each case's
vectors without checking that their analysis had run.

## Fix
The deck carries `.options gmin=1e-10 rshunt=1e10`, as the loop bench does: a 10 GΩ shunt on every node (at most
0.1 nA each) and a gmin of 0.1 nS. The operating point then converges at slow_cold, where the bench reads 166.7 µA of line, as the
bias bench does there. The line current is set to 0 before it is read, so a failed operating point stops the
run at the test for a missing line, and each case checks that its transient left a time axis (every case ends
with destroy all) before it measures anything.

## Run
Scratch copies of the slow_cold deck with the operating point alone: as it was, with gmin and itl1 raised, with
the earlier qpll_bias netlist, with the prescaler's enable held low, and with the two options; then the qbuf bench
at slow_cold, ss_bcs and ff_wcs through the functions of benches/crossings.py, and at tt with `signoff sim`.
