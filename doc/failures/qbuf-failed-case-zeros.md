# qbuf bench prints a failed case's figures as zeros

## Symptom
When one ibias_cml case of the qbuf bench found no edges on a phase, the deck printed that case's duty as 0 %, and
its spacing error and rise time from whatever the last good measurement had left. The deck exited 1, so the run
failed, but a reader of the log saw figures that had not been measured.

## Cause
The deck echoed each figure after its measurement whether or not the measurement had found its edges, and wrote
a zero in place of a duty it could not measure.

## Fix
Each case now keeps its own failure flag. A spacing error, duty or rise time is printed only when it was measured,
and the nominal case is repeated under the plain names only when none of its measurements failed. A scratch copy
of the deck with its edge threshold forced out of reach printed no duty, spacing or rise figure and exited 1; the
unchanged deck prints every figure at tt (`signoff sim signoff/qpll.toml qbuf --corner tt`, schematic: spacing
error 0.12°, 10.2 mW).
