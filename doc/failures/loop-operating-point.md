# Loop: operating point lost the vint preset

## Symptom

A 120 ns closed-loop run at tt started with vint at 0.29 V and vfine at 0.55 V although the deck set `.ic v(xtop.vint)` to the lock voltage (0.64 V) and vfine to 0.6 V. The oscillator then ran far from 4.8 GHz and the errors grew by 50 to 100 ps a cycle.

## Cause

ngspice's Newton iteration, dynamic and true gmin stepping and source stepping all fail on the operating point of the whole loop, and it falls back to a pseudo-transient operating point that does not apply `.ic`. Removing any single block (each replaced by 1 Mohm on its nets) did not make the operating point converge, so no one cell is at fault. Adding `.nodeset` for every node from the pseudo-transient solution did not help either.

## Fix

The `loop` bench first runs the operating point alone, with div_rst high and the reference low, and stores every node voltage. The start run and the closed-loop run then start with `uic` from those voltages, with vint replaced by the lock voltage and vfine by the vrest of that solution. The lock voltage is measured inside the IP from the same start, so the preset matches the vrest that vfine rests at (0.5595 V at tt).

## Run

Scratch runs of the `loop` deck at tt with the operating point printed by `op`, with each block removed in turn.
