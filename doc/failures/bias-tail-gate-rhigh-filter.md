# Bias: a 3.2 MΩ tail gate filter cuts the line's noise but moves the tail current after fast start

## Symptom
The oscillator's free-running noise at 1 MHz is set by the tail gate line (pending row vco_phase_noise). A trial
copy of qpll_bias replaced RVT, 80 kΩ of rppd with the 20 pF of CVT1 and CVT2 (a 100 kHz pole), by 3.2 MΩ of
rhigh (w 0.5 µm, l 1080 µm, a 2.5 kHz pole), still shorted by MNVT and MPVT during fast start. In the bias bench
(`signoff sim` at tt, slow and fast, schematic) the gate line's noise at 1 MHz fell from 7.23, 4.75 and 7.47 to
0.53, 0.55 and 0.56 nV/√Hz, inside what -115 dBc/Hz needs through the present pushing. But ibias_vco fell from
50.6, 48.7 and 48.2 to 49.4, 47.6 and 46.2 µA, and in the power-up case the tail gate came within 1 mV of its
final value only 10.8, 4.5 and 27.5 µs after pd release, against 0.77, 0.91 and 0.52 µs.

## Cause
About 0.8 nA flows into the gate line from the vdd side, through the gate of the 780 µm tail transistor and the
off pd pull-up MPPDV. A second trial with MPPDV moved to the diode side of the filter left tt and fast nearly as
they were (ibias_vco 49.4 and 46.2 µA, gate settled 9.5 and 27.3 µs after pd release) and brought slow to 0.84
µs, so the tail's own gate current dominates at tt and fast and MPPDV's leakage at 125 °C. Across 3.2 MΩ it lifts the gate 2.5 mV above the diode at tt (operating point of the bench's
deck), which lowers the tail current. During fast start the switches carry that current, so the drop builds up
only after fast start ends, with the filter's 64 µs time constant. The loop model takes the bias as settled
when the last output is within 1 mV, so at fast the oscillator of the model would start about 27 µs after pd
release, after the controller's first windows.

## Status
Not taken into the cell: qpll_bias keeps the 80 kΩ filter. Holding the drop of the tail's own gate current
inside 1 mV allows at most about 0.75 MΩ at fast, which leaves about 0.95 nV/√Hz there against 0.64, so the
filter needs more capacitance, a node that the tail's gate current does not cross, or a tail current set after
the filter by a stage of lower noise; none of these was tried. The model bench was not run on the trial cell.

## Run
The bias bench with `signoff sim signoff/qpll.toml bias --corner tt,slow,fast` on a copy of the project with each
trial cell, and the operating point of the first trial's tt deck printing the diode-to-gate voltage.
