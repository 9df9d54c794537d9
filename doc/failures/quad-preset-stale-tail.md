# quad: the preset stood stale after the tail moved to the pump reference

## Symptom

The quad bench's preset was last written before the oscillator's tail current moved from the constant-gm core to
the pump reference. Its blocks carried 34.195, 30.095 and 35.105 mA through the coil at tt, slow and fast, while
nominal long starts of the committed cells peak at 33.936, 26.732 and 40.133 mA. The slow tank started 12.6 %
above its steady swing and the fast tank 12.5 % below it, and nothing in the bench reported it.

## Cause

`spice/quad_preset.spice` is generated from nominal long starts and has to be written again whenever a cell of
the clock path or the oscillator's bias changes. The tail change moved the tank's swing at slow and fast, and
the preset was not written again.

## Fix

The preset was written again from the committed cells (`signoff sim signoff/qpll.toml quad --corner
tt,slow,fast --samples 0`, then `python3 benches/quad_preset.py` on that folder). Every block now gives its coil
current as `.csparam preset_coil_current`, and the deck stops with `quit 1` when the first peak of the coil
current in its transient is more than 2 % off that value. It prints the peak as first_peak_ma and the
difference as preset_peak_error_pct.

Note that the check sees only half a tank period of settling. Without mismatch it reads +0.50, +0.48 and
+0.45 % on the new preset at tt, slow and fast. On the stale preset it reads +0.41, -0.97 and +3.54 %, so it
stops the stale fast block but not the stale slow one.

## Run

The quad bench with `--samples 0` at tt, slow and fast, schematic cells with the extracted qpll_qdiv, on the new
preset and on a scratch copy of the stale preset with the same `.csparam` lines added from its comments.
