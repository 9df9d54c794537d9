# Crossings: the quad run's window key left behind

## Symptom

`benches/crossings.py` widens the quad bench's window for its one run a crossing by replacing the deck's lines
`let start = 4.2n`, `let span = 1.3n` and `let cycles = 2`, and stops if any of them is not in the deck once.
Commit 06c50bc made the deck's span 1.5 ns, so from then on the crossings' quad run would stop on "has no single
line 'let span = 1.3n'" before simulating (read in the code; `make crossings` was not run between).

## Cause

The window's keys are copies of the deck's lines, and the change to the deck did not touch the script.

## Fix

The key is `let span = 1.5n`. With it, the crossings' quad run built its deck and reached its first window at the
sign-off corners without mismatch (tt, slow and fast, on the extracted qpll_qdiv, `doc/quad_cycles.md`).
