# qdiv latch loses its state under the converter load

## Symptom
With 0.9 mA latch tails, 450 ohm loads and 8 um pairs, the divider decayed to zero output once it drove qpll_qbuf, even with a 1 GHz input. A second cut with 300 ohm loads at 1.2 mA failed the same way.

## Cause
Each latch output carries about 105 fF of converter gates (two 5 um2 devices with their Miller charge), and sg13_lv_nmos needs about 0.6 to 0.7 V of VGS at these densities. The hold pair's loop gain (gm/Id times half the swing) stayed near 1, so the latch could not regenerate.

## Fix
The loads went to 425 ohm for a 0.5 V swing, the tails to 1.4 mA (28 times the reference), the track and hold pairs to 16 um and the clock pair to 32 um, which lowers its VGS and leaves the tail transistor in saturation. The divider now runs at 2.9 mW instead of the planned 2.4 mW.

## Run
Latch sweeps with an ideal sine clock and 110 fF loads at tt and slow, then `signoff sim signoff/qpll.toml qdiv` at tt, slow and fast.
