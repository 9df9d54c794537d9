# ngspice: a singular-matrix warning read as a failed run

## Symptom

One of the pump fit's runs, which hold the bias cell, failed although ngspice finished it and wrote every
output. Its log held a line that began with the kit models' debug output and ended with ngspice's warning, for
example `OSDI(debug) n.xbias.xrw18.nr1: WARWarning: singular matrix:  check node xbias.win20`.

## Cause

ngspice warns of a singular matrix while gmin stepping searches an operating point, and goes on. The models
write their debug lines to the same log unbuffered, so the warning can start in the middle of a line. The run
check matched "singular matrix" anywhere in a line and only let the warning through when the line began with it.

## Fix

`qpll/ngspice.py` passes a line that holds "Warning: singular matrix" wherever it starts, and still fails a run
on a singular matrix reported without the warning prefix, or on any error that the analysis prints after it.

## Run

`tests/test_ngspice.py` (the mixed line alone passes, the same line followed by a convergence error fails, and a
bare singular matrix fails).
