# Controller: a band two steps from the lock band still reached the target

## Symptom

The logic bench case selftest_band_off forced band 8 at tt, two above the lock band 6, with manual band and trim,
and requested the self-test in track. The loop never locked, but the self-test read 4096 and passed, where the case
expected a count off the target and a fail.

## Cause

The case chose the band from vint's range alone, with vfine at rest, where band 8 counts 4128 to 4218. With vint at
its rail the loop keeps a static phase error, the proportional pump stays on, and vfine moves far enough to bring
band 8 to 4096. The oscillator was on the target, so the pass was right, and lock was withheld only because vint
lay outside its window. In the typical fit bands 3 to 9 reach 4096 within the fit's vint and vfine ranges.

## Fix

The case now forces the band nearest the lock band whose count stays outside the pass window by more than the loss
tolerance wherever vint and vfine lie. At tt that is band 2, four below, and its self-test reads 4068 and fails.
The self-test's description says that a pass judges the count and not the loop.

## Run

`signoff sim signoff/qpll.toml logic` on commit aade80e (failures = 1, cases = 27, reset_unknowns = 0) and on
commit 66f5a46 (failures = 0, cases = 27, reset_unknowns = 0).
