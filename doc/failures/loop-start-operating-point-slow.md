# Loop start run finds no operating point at slow

## Symptom
In CI the loop bench failed at slow after its settling run. The start run of the whole IP (lock band 5, vint 0.7065 V, qpll_vcobuf resized and the divider extracted) stopped at its first time point: gmin stepping, source stepping and the transient operating point all failed, with trouble at xtop.xqbuf.third0. The operating point run just before it, on the same deck, had converged through the transient operating point.

## Cause
The inner stages of qpll_qbuf are DC-coupled inverters that all rest at their thresholds (0.54 to 0.59 V at slow), so their chain has a very high DC gain and its operating point is barely determined. The start run gives ngspice the operating point run's voltages only as nodesets, and from there Newton found no way back at this corner. Without the qbuf nodesets the same deck converged, but to another point of the chain (ck0 at 0.93 V against 1.05 V), which shows how loosely the chain pins its own bias.

## First fix, and why it was wrong
The first fallback gave every node the operating point run's voltage as `.ic`. The run then started, but the oscillator in the whole IP ran 62 MHz above the tuning fit at the preset vint (against +2.35 MHz in CI run C), and the second start, at the vint moved by that offset, ran 68 MHz below it. The operating point run's state comes from ngspice's transient operating point, whose ramp leaves the slow bias lines unsettled: vrest was 0.528 V and vvar 0.829 V in it, against 0.582 and 1.019 V at the true operating point. Holding those nodes started the oscillator from the wrong bias.

## Fix
When a whole-IP run fails at its initial time point, the bench runs it again with only the nodes under xtop.xqbuf held at the operating point run's voltages (`.ic`, without `uic`) and every other node given as a nodeset as before. The start deck at slow, cut to 20 ps, then converged by source stepping to vrest 0.5817 V and vvar 1.0185 V. Runs that converge from the nodesets, as every run at tt and fast did, are unchanged.

## Status
The fallback is in benches/loop.py. The qbuf chain itself is not changed.
