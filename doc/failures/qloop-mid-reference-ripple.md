# Spacing loops: ck0's reference line rippled more than the others

## Symptom
With the loops placed in the quad bench, the loops-open spacing error of the nominal part at tt was 0.61°, against
0.14° without them, and ck0 was the late phase.

## Cause
Each actuator's varactors take their channel charge from the control line every cycle, a few tens of
femtocoulombs. dly90, dly180 and dly270 hold 6.3 pF and ripple by a few millivolts, while dly0, the mid
reference of ck0's actuator, held 1 pF and rippled several times more, so ck0's actuator saw another effective
voltage than the others at the same mean.

## Fix
dly0 now holds the same capacitance as each integrator output (12.6 pF since the integrators were resized), and
the nominal loops-open error at tt is 0.077° with 6.3 pF on every line.
