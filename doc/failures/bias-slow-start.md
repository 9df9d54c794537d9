# Bias: slow settling of vrest after pd release

## Symptom
settle_vrest_us grew from 1.5 µs to 2.8 µs when the class-AB output and a 200 kΩ filter resistor were added, and to 7.9 µs when the tail filter was added, against the 2 µs that the controller allows before the band search.

## Cause
Three effects added up. The class-AB sink bias charged through its 200 kΩ resistor, so vrest stayed near vdd until 0.9 µs. The tail filter capacitor hung on a 20 µA reference, and the start-up kick was released while the core was still far from its operating point, so the core took 0.7 µs to settle. When vrest finally slewed after fast start had ended, the input pair's gate capacitance coupled the step into the filter node, which then recovered with its own 6 µs time constant. The divider's 5 kΩ Thevenin resistance with 30 pF also left 2 mV at the end of fast start.

## Fix
fast_start now also shorts the class-AB bias resistors and the tail filter resistor, the nbias reference carries 40 µA, the kick device is stronger (2 µm / 0.13 µm) and the device that releases it is weak (0.5 µm / 2 µm), so the kick holds until ngate is near its final value. The divider arms are 5 kΩ each. When the filter capacitor was later raised to 50 pF for noise, the fast-start transmission gate (10 µm devices) added enough resistance at slow, where both devices see only 0.57 V of gate drive, to leave 3 mV at the end of fast start and a settling time of 10 µs. Both devices are now 40 µm wide and the capacitor is back at 40 pF. vrest is within 1 mV of its final value 0.55, 0.78 and 0.44 µs after pd release (tt, slow, fast).

## Run
signoff sim of the bias bench at tt, and a transient of the same deck printing the filter node, nbias, pgate and st every 100 ns.
