# Drift: the locked oscillator leaves the vint window across temperature

## Symptom
With the band and trim codes held after lock, the oscillator drifts by -244 MHz from -40 to 125 °C at tt (-1.48 MHz/°C at fixed codes and vint), -212 MHz at slow and -250 MHz at fast. The main varactor moves the frequency by only 45 to 75 MHz from 0.6 V to either end of vint, so vint would have to move to 2.14 V after a cold calibration and to -0.58 V after a hot one. The window comparators (0.35 and 0.85 V) assert loss of lock long before the part crosses the range. At fast and 125 °C even band 15 stays below 4.8 GHz (4.766 GHz at vint = 0.9 V), so a hot calibration fails as well.

## Cause
The drift at tt splits as follows (band 5, vint 0.542 V, ideal sources for the split):

| Part | Drift (MHz) |
|------|-------------|
| tail current from qpll_bias | -153 |
| tank and varactors at a fixed 50 µA and vvar | -81 |
| vvar | -11 |

The constant-gm reference in qpll_bias raises ibias_vco with temperature, so the oscillator's supply goes from 2.44 mA at -40 °C to 3.81 mA at 125 °C (3.12 to 3.17 mA with an ideal 50 µA). The larger swing pulls more average capacitance from the varactors and lowers the frequency by about 110 MHz/mA. The vvar diode (sg13_lv_nmos w=2u l=1u at 10 µA) runs at a current density near its zero-temperature-coefficient point and carries a current that rises with temperature, so vvar rises by 16 mV at tt (34 mV at fast) instead of falling with the varactor threshold.

## Fix (proposed, not applied)
1. Make ibias_vco stable over temperature, for example from a bandgap voltage over rppd, or regulate the tank amplitude. This removes the largest part.
2. Bias the vvar diode in weak inversion (a wider device or less current, with vrest or the diode stack adjusted to keep vvar near 1.03 V at 27 °C) so that vvar falls by about 0.7 mV/°C. The measured vvar gain of -676 MHz/V then cancels the remaining -81 MHz of the tank.

The residual must stay below the reach of vint from its lock point, which is only about 15 to 35 MHz once the lock point sits up to half a band step away from 0.6 V. A single vvar coefficient that cancels the whole drift would need -2.1 mV/°C (345 mV over the range), which moves the varactors off the centre of their C-V curve at one end.

## Run
drift bench (`signoff sim signoff/qpll.toml drift`) at tt, slow and fast, schematic netlists of qpll_vco, qpll_coil and qpll_bias.
