# PFD and reference buffer benches: timestep too small at a clock edge

## Symptom

The first runs of benches/pfd.sp and benches/refbuf.sp stopped with "Timestep too small" (timestep 2.5e-24 s) exactly where a 150 MHz PULSE source starts its third falling edge, 18.666 ns and 17.666 ns into the run, with a 2 ps maximum step.

## Cause

The failure follows the breakpoint of the PULSE source rather than the circuit. The same source into an RC runs cleanly, while with the kit's PSP devices it stopped at the same instant for several edge rates, periods, KLU and sparse solvers and with gear integration. A 3 ps or 5 ps maximum step, or a period of 6.667 ns, ran through.

## Fix

Both benches run with a 3 ps maximum step, which still puts about 15 points on each 50 ps edge, and both ran at tt, slow and fast with that step without the error.

## Run

benches/pfd.sp at tt, varied by hand outside signoff (maximum step 2, 3 and 5 ps, minbreak, method=gear, sparse, abstol, source period and edge rate).
