# Bias: output currents and window references at the crossings

## Symptom
The bias bench gave these output currents at the crossings, against 30, 150 and 50 µA:

| Crossing | ibias_cp (µA) | ibias_cml (µA) | ibias_vco (µA) | vwin_hi (V) |
|---|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 C, wcs) | 18.6 | 92.6 | 30.5 | 0.809 |
| fast_hot_low (ff, 1.14 V, 125 C, bcs) | 41.6 | 207.5 | 65.6 | 0.809 |
| ss_bcs (ss, 1.2 V, 27 C, bcs) | 35.0 | 174.5 | 56.3 | 0.851 |
| ff_wcs (ff, 1.2 V, 27 C, wcs) | 27.0 | 135.0 | 45.2 | 0.851 |

vrest and vmid stayed within 30 mV of 0.6 V, and the output impedance and load currents within their criteria, at every crossing.

## Likely cause
The currents follow the constant-gm reference, which sets about 1/(µ R²). Cold raises the mobility and wcs raises rppd, so both lower the current at slow_cold, and both raise it at fast_hot_low. The sign-off corners pair the two so that they cancel. This is the case of the failure note "Bias: reference current against temperature at one process corner", now seen at the crossings, with the CML mirror spreading more than the others.

vwin_lo and vwin_hi come from an rppd divider across vdd (17/24 and 7/24 of it), so they scale with the supply. At 1.14 V vwin_hi is 0.809 V, 41 mV below 0.85 V, and vwin_lo is 0.335 V.

## Status
Not fixed, this is future work. A reference current made from a temperature-stable voltage over rppd would hold the currents to the resistor spread, and window references taken from such a voltage would not move with vdd. The bias error also moves the oscillator's range at two crossings (failure note "Oscillator: range at slow and cold, and at fast and hot at low supply").

## Run
`make crossings`, every crossing (run folders build/crossings/<crossing>/bias/).
