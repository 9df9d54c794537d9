# Loop start run finds no operating point at slow

## Symptom
In CI the loop bench failed at slow after its settling run. The start run of the whole IP (lock band 5, vint 0.7065 V, qpll_vcobuf resized and the divider extracted) stopped at its first time point: gmin stepping, source stepping and the transient operating point all failed, with trouble at xtop.xqbuf.third0. The operating point run just before it, on the same deck, had converged through the transient operating point.

## Cause
The inner stages of qpll_qbuf are DC-coupled inverters that all rest at their thresholds (0.54 to 0.59 V at slow), so their chain has a very high DC gain and its operating point is barely determined. The start run gives ngspice the operating point run's voltages only as nodesets, and from there Newton found no way back at this corner. Without the qbuf nodesets the same deck converged, but to another point of the chain (ck0 at 0.93 V against 1.05 V), which shows how loosely the chain pins its own bias.

## Fix
When a whole-IP run fails at its initial time point, the bench runs it again with the operating point run's voltages as `.ic` (without `uic`), so the transient starts from the operating point that the operating point run solved. Runs that converge from the nodesets, as every run at tt and fast did, are unchanged. A test of the start deck alone, cut to 20 ps, converged in 4 s this way, against a failure after 36 s from the nodesets.

## Status
The fallback is in benches/loop.py. The qbuf chain itself is not changed; its self-biased stages are what the clock path relies on at slow.
