# VCO sizing: varactor loss from the small-signal sweep too high

Symptom: the transient check of a GA design at tt oscillated with 0.92 V differential peak at 3.0 mA, a tank Rp of about 241 ohm, where the model gave 0.77 V and 200 ohm.

Cause: the model took the varactor loss from the real part of the gate admittance in the 4.8 GHz AC sweep of the rfmode=1 device. The oscillator sees about half that loss. The difference is not resolved here; the AC loss is largest in the C-V transition, where the sweep measures it at one channel voltage only.

Fix: the model scales the swept varactor loss by 0.5 (VARACTOR_LOSS_SCALE in the model), which brings the tank Rp of that design to the transient's value. The swing limit of 0.9 V is therefore judged on a model that matches the transient at tt, and the scale should be checked again when the oscillator bench runs at the slow and fast corners.

The chosen design still swings 0.78 V on the schematic against the model's 0.66 V at tt (tank Rp about 12 % low in the model), with most of its varactor-branch loss in the 560 ohm bias resistors rather than in the varactors. That gap is open.
