# Quad bench: meas avg reads past its end

## Symptom
The spacing loops' equilibrium search did not settle at tt: detector 0's average moved by 1 to 2 mV between
windows with no change of spacing, and a window ending on a ck0 edge read detector 3 1.6 mV below the same
average taken over its own periods.

## Cause
ngspice's `meas tran ... avg` takes one time point past its `to` value and divides by the requested span. A
detector output at its high level then adds up to 3 mV (about 1°) at a 2 ps step. A small deck with a trapezoid
input confirmed it (0.87646 against 0.87500).

## Fix
The deck averages each detector output and each control line itself, by the trapezoid rule over the saved time
points with both ends interpolated, from an eighth of a period after the ck0 edges. On the same small deck that
reads 0.8748631 against 0.8748612.
