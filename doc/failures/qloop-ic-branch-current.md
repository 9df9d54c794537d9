# qloop bench: current through an .ic-held node

## Symptom
The first version of the qloop bench held each integrator's load node at mid by `.ic` and read the current
in the 0 V source in series at the transient's first point. It read 0, 0.95 and 1.9 µA in steps of 2^-20 A,
whatever the input, so the Gm came out as zero.

## Cause
ngspice holds an `.ic` node in the initial operating point with a very large conductance, so a branch
current into that node is resolved only to about a microampere, which is the integrators' whole output
current.

## Fix
The bench holds each output through 1 ohm from a bench source at the held voltage and reads the 0 V source
in series. The averaging nodes are still set by `.ic`, where the holding current does not matter.
