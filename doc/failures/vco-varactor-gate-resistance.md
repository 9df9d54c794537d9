# VCO: one large MOS varactor has almost no tuning range

## Symptom

With the fine varactor drawn as one sg13_lv_nmos of 200 µm (l = 0.3 µm, 40 fingers, rfmode=1) on each side, sweeping vfine from 0.2 to 1.0 V moved the middle band by only 171 MHz, about a fifth of what its C-V curve promised, and the swing fell from 0.85 to 0.47 V peak as vfine went low. The 50 µm main varactor gave almost the same range.

## Cause

With rfmode=1 the kit's PSP model adds a gate resistance (RGO) and bulk resistances that do not fall as the width or the finger count grows. An AC run at 4.8 GHz showed about 45 to 70 Ω in series with the gate in inversion for every size from 5 to 200 µm, so the quality factor falls as 1/C. The 200 µm device had Q = 1.1 to 2.8, and most of its capacitance was hidden behind the resistance.

## Fix

Each varactor is split into identical instances in the schematic (8 per side for the fine varactor, 4 per side for the main one), repeated and never given m=. The size parameters still give the total width and finger count of one side. After the split, a 440 µm fine varactor gives about 1.2 GHz/V at vfine = 0.6 V in the middle band with vvar at 1.0 V. More instances raise Q further but cost about 0.7 s of CPU each in a 14 ns transient (16 instances a side took 25 s against 15 s for 8).

## Run

AC C-V runs of single devices at 4.8 GHz (vgs from -0.4 to 0.8 V) and band 8 transients over vfine 0.2 to 1.0 V at tt, before and after the split.
