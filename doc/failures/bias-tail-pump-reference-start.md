# Bias: a tail current from the pump reference settles after the controller's bias wait

## Symptom
The oscillator's tail followed the constant-gm core, so its current rose with heat and fell to 30 µA at ss,
1.14 V and -40 °C. MNVCO was given its gate from a new NMOS diode (MNVR), fed by a PMOS of 15 fingers on gpcp
(MPVR, beside the 9 of MPREF that carry vfilt over the five rppd of the pump reference). In the bias bench
(`signoff sim` at tt, slow and fast, schematic) ibias_vco held at 50.6, 42.5 and 60.5 µA, and the tail gate
line's noise at 1 MHz fell from 7.23, 4.75 and 7.47 to 3.74, 3.75 and 3.83 nV/√Hz, about the thermal noise of
the 80 kΩ filter resistor through its 100 kHz pole. But in the power-up case the tail gate came within 1 mV of
its final value 5.07, 10.4 and 0.88 µs after pd release, against 0.77, 0.91 and 0.52 µs on the core, and the
controller begins its band search 3 µs after pd release.

## Cause
The pump reference's amplifier drives gpcp only after the core and its filtered bias nbias_f are up, about
0.7 µs after pd release at tt and 0.8 µs at slow. Only then does MNVCO sink its 50 µA, and that current must
discharge the filter capacitors on the tail gate from vdd to about 0.6 V through the fast-start switches. At tt
the discharge was still under way when fast start ended 1 µs after pd release, and at slow it had hardly begun,
so the rest settled through the filter's 1.6 to 2.3 µs time constant.

Four times wider fast-start switches (MNVT, MPVT) brought tt to 2.46 µs and left slow at 9.55 µs. A boost of
four more tail diodes and four more sinks at the diode's current density during fast start first made it worse
(9.7, 11.9 and 7.6 µs with the PMOS boost diode-connected behind its switch, 6.1, 7.6 and 4.8 µs with switches
in the sources), because the boost's source and sink currents did not match through their switches and the
diode voltage stepped when they left. A faster start of the pump reference's amplifier (four more tail units
during fast start) moved ibias_cp's own settling from 0.68 to 1.02 µs and was dropped.

## Fix
- The boost's switches sit in the drains, and the boost PMOS (MPVDB, four times MPVD) takes its gate from the
  diode node itself, so both boost devices run at the diode's own gate voltage and current density. The boost
  PMOS's switch is a transmission gate (MPVDS 64 µm, MNVDS 32 µm), because its node sits near mid-supply where
  either device alone drops enough to unbalance the boost by a few millivolts at slow.
- The fast-start switches across the filter resistor are 32 µm each.
- With the start fixed, the filter's capacitance doubled to 40 pF (50 kHz with the 80 kΩ of RVT), which halves
  the line's noise at 1 MHz.

| Figure (bias bench, schematic) | tt | slow | fast |
|---|---|---|---|
| ibias_vco (µA) | 50.5 | 42.2 | 60.5 |
| tail gate line noise at 1 MHz (nV/√Hz) | 1.96 | 1.95 | 2.02 |
| tail gate within 1 mV after pd release (µs) | 0.81 | 1.51 | 0.65 |

## Since
At ss, 1.14 V and -40 °C (the slow_cold crossing, bias bench at slow with the temperature set to -40 °C) gpcp
came up only after fast start, so the boost did nothing there and the tail gate settled 27.0 µs after pd
release, against 7.3 µs on the core. The note "Bias: the pump reference comes up after fast start at ss, 1.14 V
and -40 °C" has the fix, after which the tail gate settles 0.97 µs after pd release there. A 12 kHz filter (320 kΩ and 40 pF) gave 0.90, 0.90 and 0.93 nV/√Hz at
tt, slow and fast, inside what -115 dBc/Hz needs, and settled 0.81, 0.96 and 0.64 µs after pd release at the
three corners, but 57.9 µs at slow_cold. Its slow settling there stopped the drift bench at slow in the CI run
of commit f252167 (the spec check finished, the faults were not run), because the held-codes case refits the bias at -40 °C and its power-up run still
moved in its last 5 µs; 160 kΩ with 40 pF settled in 49.3 µs there, too near that bound. The quieter filter
needed a reference that is up inside fast start at every crossing, and has not been tried again since.

## Run
The bias bench with `signoff sim signoff/qpll.toml bias --corner tt,slow,fast` on each version of the cell,
and the power-up case's waveforms of gpcp, nbias_f, the diode node, the boost's drain and the tail gate, dumped
from the bench's own deck at tt and slow.
