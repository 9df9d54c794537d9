# VCO sizing: cross-pair capacitance taken at the rest point and per width

Symptom: transient checks of GA designs at tt (qpll_vco with qpll_coil, bands 0, 8 or 9 and 15 at vint = vfine = 0.6 V) ran 3.2 to 3.5 % above the model in every band. An AC run of the tank at its DC point showed 2.8 % of the error without any oscillation.

Cause: two errors in the pair capacitance. The model first took it from one small-signal point (VGS = VDS = 0.6 V), which overstates it under a large swing. It also scaled the capacitance of a 2-finger sweep device by width, but the kit's PSP devices carry an edge capacitance once per device, so a 42-finger NMOS has 13 % less capacitance per micrometre than the 2-finger one (397 fF against 456 fF for 126 µm at VGS = VDS = 0.49 V, measured in an AC run). Halving the PMOS, the NMOS or the varactors in AC runs put the error in the pairs.

Fix: `python3 -m qpll.sweeps` tabulates Cgg, Cgd, Cdd and Cdg on a 9 by 9 grid of gate and drain voltage at 2 and 8 fingers, and the model splits them into a width term and a per-device edge term and averages them over the cycle at the settled swing. The chosen design then landed within 0.8 % of the transient in bands 0, 8 and 15.
