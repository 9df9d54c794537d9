# quad: the preset state stood stale after the oscillator was resized

## Symptom

With the quad bench's window cut to two ck0 cycles, three mismatch samples at tt and three at slow read 0.38 to
0.56° away from a run of 24 cycles from 16 ns, and without mismatch at tt the deck read 0.42° against about
0.115° once settled. From the preset the spacing was still moving after 10 ns.

## Cause

`spice/quad_preset.spice` is generated from long starts of the cells and was not written again when the
oscillator was resized. Its tt block carried 29.97 mA through the coil, while a long start of the resized
oscillator peaks at 34.25 mA, so every sample started away from its steady state and settled through the window.

## Fix

The preset was written again from the resized cells (`signoff sim signoff/qpll.toml quad --corner tt,slow,fast
--samples 0`, then `python3 benches/quad_preset.py` on that folder), and the window was chosen on it
(`doc/quad_cycles.md`). When the oscillator, its buffer, the divider, qbuf or the lane loads change, the preset
must be written again.

## Run

The quad bench through a copy of `signoff/qpll.toml` with a 28 ns transient, seeds 1 to 3 at tt and slow,
schematic with the extracted divider.
