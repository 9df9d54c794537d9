# CI: a run store shared ngspice runs between benches and faults

## Symptom

`qpll/ngspice.py` kept every ngspice run under `build/ngspice-runs`, keyed by its deck, and copied a kept run's
log and written files into any bench that met the same key. In CI run G the loop, drift and vco benches took 153,
153 and 45 of their runs from the model bench, and the two planted faults on loop_pm took 279 and 228 of theirs
from the spec check, because signoff plants a fault in a copy of the project that carries `build/`. `make lock`
followed by `make lock-full` stopped on a missing `state.txt`.

## Cause

A fault was judged partly on runs of the design without the fault, and benches read results that other benches
had made, which the plan forbids. The store also knew only the files named by `wrdata` and `write`, so the whole
IP's operating point, written by `print all > state.txt`, was lost from a reused run, and in a folder used before
an earlier run's state could be read at another vint.

## Fix

The store is gone: `ngspice.run` simulates every deck it is given, clears the run's log and the files that its deck
writes before it starts, and fails when a named output is missing afterwards. The CPU that the store had saved was
cut where it goes instead: the pumps' static currents from one run of operating points, their charge against the
error from one transient that steps the error, the detector's edges from its drivers alone, the bias settling
from a power-up run of its own, oscillator runs of 7 ns, and a power bench of short runs.

## Run

`tests/test_ngspice.py` (every run simulates, a stale output is not read, an output outside the folder fails);
the CI run whose bench table is in the README.
