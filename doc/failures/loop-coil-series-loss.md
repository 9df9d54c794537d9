# Loop: half of the coil's series loss is not connected

## Symptom

In the coil model that the loop instantiates, the first half of the series branch is written as `l1 tank_p mid` and `r1 mid_p mid`. Node mid_p appears nowhere else, so r1 hangs from mid on one side only and carries no current.

## Cause

The first inductor should end on mid_p, not on mid. As written, only r2 (half of the series resistance) is in the loop, so the tank has about twice the Q that the corner's coil_q sets (about 22 instead of 11 at tt), with more swing and a lower start-up margin requirement than the one designed for.

## Fix

`l1 tank_p mid_p {coil_l/2}` in the coil model. The loop runs made before that change use the coil as written, and their oscillator swing is therefore optimistic.

## Run

Reading the flattened deck of the `loop` bench at tt.
