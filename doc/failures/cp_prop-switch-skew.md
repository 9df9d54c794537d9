# Proportional pump: switch skew at reset

## Symptom
The net charge into vfine for one 150 ps reset pulse at lock was -3.8 fC at typical and -4.9 fC at the slow corner, against a budget of 5 fC. The mismatch of the two currents (0.4%) accounts for only 0.07 fC of it.

## Cause
The down switch is driven by an or-and-invert gate whose rising output came about 20 ps before the falling output of the and-or-invert gate that drives the up switch, where two minimum NMOS devices in series pull down. The down switch was therefore on for longer than the up switch during every reset. Once the switches were widened for compliance, a second effect showed at the slow corner (+3.7 fC). The PMOS switch sits near 0.7 V and the NMOS switch near 0.45 V, so each turns on and off at a different point of its gate edge, and slow edges turn that difference into tens of picoseconds (the up switch was on for 213 ps and the down switch for 133 ps).

## Fix
The series NMOS devices of the and-or-invert gates were doubled to 2 µm, and then all four switch drivers were made twice as strong to sharpen the switch gate edges. The cp_prop bench now gives -0.4 fC at typical, +0.5 fC at the slow corner and +0.06 fC at the fast corner. The integral pump uses the same drivers with the calibration input tied off, because its NAND and NOR drivers gave -2.9 fC at the slow corner.
