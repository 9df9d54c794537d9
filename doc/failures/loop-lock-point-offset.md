# Loop: oscillator 190 MHz slower inside the IP than on its own

## Symptom

The lock point from the oscillator tuning runs (band 8, vint 0.707 V with vfine at vrest) left the closed loop at tt far from lock. The PFD error grew from 125 ps by 250 ps in the first cycle and reached 1968 ps after 14 cycles, while vint climbed from 0.70 V to 0.86 V and vfine stayed near 0.70 V. The oscillator was running about 3.7% slow.

## Cause

The tuning runs load each tank node with a fixed 40 fF for qpll_vcobuf. Inside the IP the oscillator in band 8 at vint 0.6 V ran at 4.586 GHz (vfine at vrest) against 4.778 GHz on its own, so the real buffer input and its neighbours add far more than 40 fF. The bias also gives vrest 0.5595 V instead of 0.6 V at the loop's operating point, which costs a further 24 MHz with Kp 0.59 GHz/V.

## Fix

The `loop` bench still picks a first band from the tuning runs, and then measures the oscillator inside the whole IP with the pumps off (16 ns runs from the stored operating point), moves by the nominal band step and interpolates the lock voltage from two vint points. At tt this gave band 13 and vint 0.6435 V. The fixed tank load in the tuning runs should be raised to the buffer's real input capacitance so that the vco bench and the band plan see the same frequencies.

## Run

A 100 ns scratch run of the `loop` deck at tt (band 8, vint 0.7066 V), then the in-IP tuning runs of the `loop` bench at tt.
