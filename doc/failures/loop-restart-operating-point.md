# Loop: the whole IP's operating point at the corrected vint did not converge

## Symptom

At tt the loop bench stopped after its settling run: the operating point of the whole IP at vint 0.5777 V failed
with "Transient op failed, timestep too small", trouble at node xtop.xqbuf.conv0. The first operating point, at
the fitted vint of 0.5870 V, had converged in about 20 s.

## Cause

The ten-cycle start moves vint by the measured offset of the oscillator over Ki (here 2.4 MHz, 9.3 mV) and
solves the operating point again. That second solution started from ngspice's own initial guess, and at this
vint neither gmin stepping nor the transient fallback found it.

## Fix

The second operating point is given the first one's node voltages as `.nodeset` values (`operating_point` with
`guess` in `benches/loop.py`). The same deck then converges in 2 s, and the bench's tt run gave lock_count 0,
lock_sign 0 and step_error_pct 3.03.

## Run

The `loop` bench at tt with `signoff sim` (schematic), before and after the change; the failing deck rerun by
hand with and without the nodesets.
