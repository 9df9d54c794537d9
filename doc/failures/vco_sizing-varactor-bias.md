# VCO sizing: varactor bias of 0.9 V sits below the C-V centre

Symptom: with vvar held at the 0.9 V first estimate (tracking the NMOS threshold over corners), no GA run met the main varactor reach at the slow corner. The best design reached 13 MHz in the upper half of vint against the 43 MHz needed, and Kp at vfine = 0.6 V was about half its peak.

Cause: the rfmode=1 sg13_lv_nmos C-V fits from `python3 -m qpll.sweeps` put the steepest point 0.41 to 0.55 V above the channel at a channel voltage of 0.6 V (0.46 V at L = 0.25 µm, 0.41 V at L = 0.5 µm, including the body effect of the source/drain at vint). With vvar = 0.9 V the steep part of the curve sits at vint of about 0.45 V, so the upper half of the vint range is on the flat depletion plateau.

Fix: the model sets vvar to vrest plus the fitted C-V centre of the chosen varactor length at each corner (1.058 V at tt for the chosen L = 0.25 µm), and the GA gives the main and fine varactors one common length so that one vvar serves both. qpll_bias must deliver that value for the oscillator to meet its gains. Operating-point runs of qpll_bias at tt gave 0.90 V at one time and 1.063 V later.
