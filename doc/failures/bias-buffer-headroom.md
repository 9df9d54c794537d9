# Bias: buffer headroom at the slow corner

## Symptom
The first cut of the vrest and vmid buffers gave vrest = 0.519 V against 0.572 V at the filter output at the slow corner (1.14 V, 125 °C), an offset of 53 mV, while typical was within 6 mV.

## Cause
The PMOS mirror loads (12 µm / 1 µm at 120 µA) needed 0.87 V of source-gate voltage at slow, so the first-stage output sat at 0.20 V with the tail node at 0.15 V. The right-hand input device was in triode and the first stage had almost no gain.

## Fix
The loads were made wide and long (now 120 µm / 2 µm for vrest, 48 µm / 2 µm for vmid), which keeps both first-stage nodes above 0.45 V at slow. Longer loads (2.5 µm) were tried to lower their noise and brought the first-stage node back down to 0.41 V, with more offset and more noise, so 2 µm stays.

## Run
Operating point of the cell with its consumers at the three corners, then signoff sim of the bias bench at slow.
