# VCO: varactor bias below the centre of the C-V curve

## Symptom

With the hand-sized first cut driven by qpll_bias, the main varactor's gain peaked at vint = 0.48 V at tt and 0.375 V at slow instead of 0.6 V. The upper half of vint then reached only 0.47 (tt) and 0.21 (slow) of the largest band step against the 0.75 that the band search needs, and the mean Ki over vint fell to 129 MHz/V at slow. The fast corner still reached 0.72.

## Cause

qpll_bias gave vvar = 0.921 V at tt, 0.884 V at slow and 0.938 V at fast. The steepest point of the l = 0.3 µm varactors under a 0.8 V swing lies 0.44 V below vvar at tt and 0.51 V below it at slow, so the peak moved down at slow while vvar fell as well.

## Fix

With an ideal vvar of 1.0 V at tt, the same oscillator puts the Ki peak (about 250 MHz/V) at 0.6 V, with 64 MHz of reach in the lower half and 54 MHz in the upper half against a 47 MHz step. vvar must therefore be about 1.0 to 1.05 V at tt and should rise, not fall, at the slow corner (about 1.1 V). qpll_bias was then raised to 1.023 V at tt, and the same hand-sized oscillator put the Kp and Ki peaks at 0.59 and 0.60 V with reach ratios of 0.85 and 0.80. At slow the generated sizes still reached only 0.58 in the upper half with vvar at 1.005 V, so the rise of vvar at slow is still open.

## Run

vco bench at tt, slow and fast with the hand-sized first cut and qpll_bias, band 8 transients at tt with an ideal vvar of 0.95 and 1.0 V, the vco bench at tt with the raised vvar, and the vco bench at slow with the generated sizes.
