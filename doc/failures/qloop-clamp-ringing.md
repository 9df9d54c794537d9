# Spacing loops: ringing low clamp

## Symptom
The first low clamp on each dly line was a gate stage alone: an NMOS with its gate on the line, loaded by a
PMOS current source, driving the gate of an NMOS follower from vdd to the line. Caught from mid by the
integrator's whole sink current, the line rang at 6 to 10 MHz about its clamp level, and each half cycle
kept 0.6 to 0.85 of the one before, so the ringing took about 1 µs to fall below 1 mV (scratch decks of
qpll_qloop with the clamp added, tt, slow and fast, schematic). A 30 to 100 fF capacitor on the follower's
gate slowed the ringing but kept 0.4 to 0.7 a half cycle and deepened the first undershoot from 8 to 50 mV.

## Cause
The follower's gate node integrates the sense device's current on its own capacitance, so the only
proportional action in the local loop is the follower's own gm against the 12.6 pF line. With the
integrator's 1.8 µA that gm puts the line's pole near 0.7 MHz, far below the loop's crossover, and the loop
is left with a few degrees of margin. Slowing the gate node down enough for margin would also slow its
0.6 V climb from near vss to the follower's turn-on, and the line would overshoot the clamp by more than
the range allows at slow.

## Fix
A 1 MΩ rhigh in series with 31 fF now hangs on the gate node. The resistor gives the gate a step that is
proportional to the line's fall, which adds the missing proportional action, and the small capacitor
still lets the gate slew its 0.6 V in about 0.1 µs. The sense device runs at about 0.8 µA (1u/4u off
pbias) so that the step is large enough. Each half cycle now keeps 0.1 to 0.25 of the one before in the
same scratch decks, and in the qloop bench the line settles to 2 mV within 0.2 to 0.5 µs of reaching its
clamp level at tt, slow and fast.
