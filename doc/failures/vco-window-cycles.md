# vco: a tuning run at 4.49 GHz held too few cycles in one window

## Symptom

In the CI run of commit b887dca the vco bench stopped at fast: the tuning run of band 0 at vint 0.3 V reported
"only 5 rising crossings, need 6: no oscillation", so vco_low, vco_high and vco_overlap gave no value there. The
tank swung 0.65 V from 2 ns on.

## Cause

The tuning runs were cut to 7 ns, and their settled part from 3 to 7 ns is split into three windows of 1.33 ns
for the extrapolation of the bias lines' drift. At 4.49 GHz, band 0's lowest frequency at fast, a window holds
5.99 periods, so depending on the phase it holds five or six rising crossings, while each window asked for five
whole cycles (six crossings). At tt the same run held six by chance.

## Fix

Each window asks for four whole cycles and still measures over every crossing it holds, so no figure of a run
that passed before moves. The failed run's data gives 4.4866 GHz with the fix.

## Run

CI run of commit b887dca, vco bench at fast; the run's data measured again with `qpll.tuning.measure_vco`.
