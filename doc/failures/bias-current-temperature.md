# Bias: reference current against temperature at one process corner

## Symptom
The bias bench holds the output currents within 6% at the three sign-off corners, but the same deck at other combinations gave ibias_cp = 35.6 µA at tt and 125 °C, 23.6 µA at tt and -40 °C, 18.6 µA at ss, wcs and -40 °C, and 49.1 µA at ff, bcs and 125 °C, against 30.6 µA at tt and 27 °C.

## Cause
A constant-gm reference sets its current to about 1/(µ R²). Mobility falls with temperature and rppd spreads by ±10%, so the current moves by about ±20% with the resistor alone and by a similar amount with temperature. The sign-off corners pair ss and wcs with 125 °C and ff and bcs with -40 °C, where the two effects cancel, and the core's current density (MN1 at 1 µm / 3 µm, K = 2, 10.4 kΩ) was chosen for that cancellation.

## Status
Not fixed. A current of a temperature-stable voltage over rppd (a sub-1 V bandgap) would hold the pump and CML currents to the resistor's own ±10% at every temperature and would track the 4 kΩ filter resistor. The consumers that care only about the product of current and an rppd resistance would then see no spread at all.

## Run
The bias bench deck at tt rerun with the process, resistor corner, temperature and supply of each combination above.
