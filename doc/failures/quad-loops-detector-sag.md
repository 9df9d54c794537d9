# Quad bench: detectors' averages drifted with their averaging nodes

## Symptom
At slow the equilibrium search wandered by 0.1 to 0.2° between windows, and the four detector averages fell
together by about 0.3 mV a period in a run with the loops open.

## Cause
A detector's output sags with the load of its averaging node (about 0.14 of the node's error at tt). The
averaging nodes start from a guess of vdd/4 by `.ic` and settle with a time constant near 26 ns, so the
detectors drift through every window, each at its own rate.

## Fix
Two early windows before the first measured one preset the averaging nodes. The first sets each to its detector's
average, the second gives each detector's sag against its node, and each node is preset where it equals its
detector's average.
