# VCO sizing: no design holds the tracking reach, the bias lines' noise and the slow-cold headroom together

## Symptom
A copy of the GA's model (branch wip-tracking, not in the project) was given a tracking varactor branch in the
tank (its fingers and coupling MIM as genes, the control at 0.6 V for the band table), a held-codes constraint in
which the held band must reach the target span with vint at vmid and the tracking control inside 0.3 to 0.9 V
against the larger of the model's drift and a 160 MHz fall, the tail, vvar and tracking lines' noise times their
pushing in its phase noise, and the slow-cold and fast-hot-low crossings in its swing and headroom constraints.
`make vco-sizes` from seed 7 (508 s on one core) and the runs from seeds 1, 2 and 3 found no design that meets
every constraint. The nearest, from seed 2, misses the held margin by 1.7, 4.0 and 11.2 MHz at tt, slow and fast,
gives -111.8 dBc/Hz at 1 MHz at tt against -115, and leaves 0.055 V across the tail and a 0.32 V swing at
slow_cold (model).

## Cause
- The model's own drift at held codes is +17.5, +3.6 and about 0 MHz on the present sizes, where the drift bench
  measures -118, -97 and -95 MHz (CI run K), so the reach is held against an assumed fall, not a modelled one.
- The branch's C-V step sits at vmid, where its gain is about 2.5 times its mean gain, and vvar moves all three
  varactors, so vvar's line noise alone costs about -116 to -118 dBc/Hz at tt.
- At ss, 1.14 V and -40 °C the widest pairs that the genes allow leave about 0.11 V across the tail at 2 mA, and
  the model takes that headroom at the DC balance (0.200 V at tt against 0.399 V in the vco bench).
- The model's tail pushing is -0.50, -0.11 and -1.05 GHz/V on the present sizes, against 2.67, 0.71 and
  4.53 GHz/V in the model bench of CI run K, so its tail-line term is too optimistic as well.

## Fix
Not fixed. The sizes file and qpll_vco stay as they were, and the tracking path is listed as not built
(tracking_path in `signoff/pending`). The model's drift, headroom and tail pushing need to be brought to the
transistor figures before the search can be trusted with these constraints.

## Run
`make vco-sizes` and `make vco-seeds JOBS=2` on the copy of the model (model figures), and the GA alone from seed 7
with the crossings, the phase noise or the held codes left out, each in memory.
