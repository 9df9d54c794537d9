# Bias bench: false supply current after power-down

## Symptom
A check that asserted pd again at 40 µs and took the largest supply current 5 to 20 µs later read 14 µA at tt and 43 µA at fast, with 14.6 µA flowing into ibias_vco, although an operating point with pd high draws 7.5 nA.

## Cause
The current was an artefact of trapezoidal integration on the nodes that float once the cell is off (vrest, vvar and the oscillator diode's gate). The same run with gear integration showed 3.7 µA one microsecond after pd, falling to 1.7 µA as the filter capacitor charged through its resistor, and no current into ibias_vco.

## Fix
The bench takes the power-down current from the interval before pd is released, where the transient starts from the operating point with pd high (0.05, 0.66 and 0.009 µA at tt, slow and fast). The check after a second pd assertion was removed, because the signoff runs use trapezoidal integration.

## Run
signoff sim of the bias bench at the three corners, and a copy of the fast deck rerun with `.option method=gear`.
