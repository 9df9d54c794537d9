# qbuf bench: the 150 % case lost its operating point with the delay varactors

## Symptom
With the delay varactors in qbuf, the qbuf bench at tt ran its 100 and 70 % cases and then stopped the 150 % case at its first time point ("Timestep too small; initial timepoint: trouble with node pd"). Every node of that operating point was NaN. The same case ran on the cell without the varactors.

## Cause
Each case began its operating point search from the state that the previous 24 ns transient had left, in the middle of a cycle of the oscillator and the divider. With the varactors' extra nodes that search diverged at 150 % of the line current. An operating point of the same case from the deck's own start converges and gives 0.567 V on ibias_cml.

## Fix
Every case of the bench, the actuator cases included, now begins with `reset` and then sets its own line current or dly level, so that each starts from the deck's initial state. This also makes the divider's start the same in the nominal and actuator cases, which the edge comparison relies on.

## Run
A copy of the tt run deck with only the operating point and a 0.2 ns transient at 150 %, after `reset`, then `signoff sim signoff/qpll.toml qbuf --corner tt`.
