# Loop: start from stored node voltages disturbs vfine

## Symptom

With the transient started by `uic` from the stored operating point, vfine rose from 0.559 V to 0.695 V and vint by about 12 mV within the first nanosecond, with the pumps disabled and without the tank kick.

## Cause

ngspice cannot set the internal nodes of the kit's OSDI devices (the gate node `#gp` of every PSP transistor, the substrate and NQS nodes of the rfmode=1 varactors, the inner nodes of rppd) by `.ic`, and warns that they do not exist. Under `uic` they start at 0 V. The varactor gates then charge through their gate resistance in the first picoseconds, and the channel charge lands on vfine and vint.

## Fix

Worked around rather than fixed. The disturbance happens before div_rst is released, and the start run sees the same one, so the PFD still gets the intended 125 ps at its first edge. vfine returns to vrest through the 4 kohm resistor in about 13 ns, and the offset left on vint (about 2 MHz) is removed by the integral path. The in-IP tuning runs of the bench correct their frequency by Kp times the mean lift of vfine over their window. A cleaner start would release div_rst after 40 ns and take the vint preset from the start run's vint at release.

## Run

Scratch 1 ns runs of the `loop` deck at tt with pump_en low, without the tank kick, and with `.ic` on the internal nodes.
