# Quad bench: held control lines released at a random phase

## Symptom
The first equilibrium search held each control line at its target for 0.1 ns and released it. The lines'
averages after the release landed up to a millivolt (0.1°) away from their targets, in directions that had
nothing to do with the step, and the search stalled near 0.06°.

## Cause
The actuators' channel charge ripples each control line by a few millivolts a cycle. A hold flattens the ripple,
and after the release the line's mean sits off its held value by the ripple's mean about the release's phase.

## Fix
Each step now moves the lines by a charge into the integrating capacitors (a bench current for 0.1 ns), which
leaves the ripple as it was. The capacitor's spread over the corners only scales the step, which the next
window's gains take up.
