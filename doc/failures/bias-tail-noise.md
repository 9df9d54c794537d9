# Bias: core noise in the buffer tails

## Symptom
noise_vrest_nv_1mhz was 5.19 nV/√Hz at tt. The noise summary put the core devices MP1, MP2, MN1 and MN2 at 0.8 to 1.9 nV/√Hz each, as large as the input pair.

## Cause
The 400 µA tail of the vrest buffer was mirrored 40 times from a 10 µA reference, so it carried the core's noise at full gain. The mirror load's imbalance converts part of the tail noise to a differential output.

## Fix
The tail gate line (nbias_f) is filtered by 200 kΩ and 10 pF, which removes the core from the list (0.1 nV/√Hz). The filter resistor is shorted by MNNF during fast start, so the tails still start within the fast-start interval. The noise fell to 4.27 nV/√Hz at tt. The slow corner still gave 5.09 nV/√Hz, so the vrest pair was widened to 300 µm with a 600 µA tail and the input filter set to 150 kΩ and 40 pF, which gives 3.51, 4.65 and 2.90 nV/√Hz at tt, slow and fast.

## Run
signoff sim of the bias bench at tt, and a `.noise` run of the same deck with a summary of every device.
