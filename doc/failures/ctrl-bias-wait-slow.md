# Controller: the bias wait was shorter than the bias settling at slow

## Symptom

The first model bench at slow started the controller cold around the model and never locked within 40 µs: the
band search picked a band from windows counted while the oscillator was still moving up, and the gain
measurement that followed gave a count outside the target's band.

## Cause

qpll_ctrl waited BIAS_FAST_CYCLES (150, 1 µs) with fast_start high and then BIAS_SETTLE_CYCLES (150, 1 µs) before
the first window. The bias bench's power-up case measures the tail gate settled 2.44 µs after pd release at slow,
1.4 µs after fast_start ends, because the constant-gm core is still settling. The model takes that settling time
from the bias bench at its corner, so the first search windows at slow saw a tail current still rising.

## Fix

BIAS_SETTLE_CYCLES is 300 (2 µs), so the first window opens 3 µs after pd release, 0.56 µs after the slowest
measured settling. The cold start then locks 22.15 µs after reset release at every corner (logic bench and model
bench), 1 µs later than before.

## Run

The `model` bench at slow (schematic fit, controller in Icarus) and `benches/logic.py`, before and after the change.
