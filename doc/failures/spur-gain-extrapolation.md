# Spur bench: unstable VCO gains

## Symptom
Three runs of the spur bench at typical on the same netlists gave Kp of 517, 661 and 431 MHz/V and Ki of 160, 137 and 138 MHz/V, and the spur moved by 3.6 dB between runs, while the ripple amplitudes agreed to 0.3%.

## Cause
The oscillator frequency still drifts by about 3 MHz from one measurement window to the next at the end of a 14 ns run. The settled-frequency estimate extrapolates that drift only when the ratio of successive steps is below 0.8, and the ratio sat near 0.81. A pair of points 40 mV apart differs by only about 17 MHz, so extrapolating one point of a pair and not the other changed the gain by up to 50%.

## Fix
The bench takes both points of each pair from the same last window, where the drift is common to both. The window-to-window differences of a pair agreed within 0.3 MHz, which is 2% of Kp.
