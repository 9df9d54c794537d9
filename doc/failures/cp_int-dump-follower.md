# Integral pump: dump node lags vint near 0.9 V

## Symptom
At the slow corner the net charge for one reset pulse was 6.1 fC with vint at 0.9 V against 1.2 fC at 0.6 V. The dump node sat at 0.826 V while vint was at 0.9 V, so the switch nodes jumped by about 70 mV at every reset.

## Cause
The NMOS-input half of the dump follower has a PMOS mirror load that needed 0.585 V of source-gate voltage at 10 µA (3 µm by 1 µm). Its drain sat at 0.555 V, only 61 mV above the tail, so the input device with its gate at 0.9 V was in triode and the follower lost its gain. The PMOS-input half is cut off at that level by design.

## Fix
The mirror loads were made wide and short (10 µm by 0.5 µm for the PMOS load, 4 µm by 0.5 µm for the NMOS load of the other half), which lowers their gate-source voltage to near threshold and keeps both input pairs saturated to the ends of the range. The worst net charge over vint 0.3 to 0.9 V at the slow corner fell from 6.1 fC to 4.3 fC.
