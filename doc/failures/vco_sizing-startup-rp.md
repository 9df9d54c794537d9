# VCO sizing: start-up margin of 2.5 against the whole tank loss

Symptom: with the start-up constraint written as (gm_n + gm_p)/2 at least 2.5/Rp, Rp being the whole tank's parallel resistance at the lossiest band and control voltage, no GA run (up to 120 generations of 80) found a design that met it at the slow corner together with the gm/Id, headroom and swing constraints. The best reached 1.9.

Cause: at the slow corner the coil (Q = 10) alone gives 160 to 280 ohm, and the varactors, bank switches and pair output conductance take the whole tank down to 100 to 150 ohm. A margin of 2.5 on that needs gm/Id of 15 or more at 125 C, which the headroom and capacitance budgets do not allow.

Fix: the constraint follows the plan's definition of Rp, the coil's parallel resistance at Q = coil_q and the lowest band frequency (2.5/Rp is 8.3 mS for 1 nH at Q = 10). A second constraint holds the loop gain against the whole tank at 1.5 or more at every corner, so that the margin does not rest on the coil alone.
