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

## Since

With the ibias_cml line rebuilt from vfilt over rppd (note "Bias: an ibias_cml line of vfilt over rppd alone stops
the divider at 125 C"), the bias bench's power-up case measures the tail gate within 1 mV 0.77, 0.91 and 0.52 µs
after pd release at tt, slow and fast (`signoff sim` on commit ebf1e72), inside the 1 µs of fast_start; on the cell
just before that change it was 1.35 µs at slow. At the slow_cold crossing the tail, which now takes its current
from the pump reference, settled 27.0 µs after pd release until the repair in the note "Bias: the pump reference
comes up after fast start at ss, 1.14 V and -40 °C", and now settles 1.45 µs after it with pd released 20 µs
after the supply ramp and fast_start driven as qpll_ctrl drives it (21.1 µs with pd released 0.1 µs after the
ramp; note "Bias bench: fast_start held high in power-down"). The 2 µs wait is kept;
shortening it would take 1 µs off the lock time and has not been tried.
