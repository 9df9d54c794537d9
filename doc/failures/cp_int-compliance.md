# Integral pump: compliance at the slow corner

## Symptom
The cp_int bench at the slow corner (1.14 V, 125 °C) gave 18% up/down mismatch over vint 0.3 to 0.9 V, while typical gave 4%. The up current fell to 85 µA at vint = 0.9 V and the down current to 94 µA at 0.3 V.

## Cause
The long cascode bias diodes (3 µm) put the drains of the current sources near 0.29 V above vss and 0.28 V below vdd, and the minimum switches dropped 80 to 190 mV. At the ends of the vint range the cascodes were left with 20 to 40 mV across them and went into triode. The supply leaves only 0.24 V for the PMOS source, cascode and switch at vint = 0.9 V.

## Fix
The bias diodes were shortened to 1 µm and sized so that the source drains sit about 0.15 V from the rails at the slow corner, the cascodes were made twice as wide so that they run in weak inversion, and the switches were made three times wider (12 µm PMOS, 6 µm NMOS). The PMOS reference is a cascoded replica of an output unit, so the lower drain voltages do not change the up/down ratio. The slow corner then gave 5.4% over the full range, and 1.2% over 0.5 to 0.7 V in the proportional pump. The sink units were widened from 1 µm to 1.23 µm a finger to bring the current back to 100 µA, because the units now run at a lower drain voltage than the bias diode.
