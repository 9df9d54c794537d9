# Loop: ten-cycle runs released early start off lock

## Symptom

With the divider released at 10 ns instead of 20 ns and the in-IP frequency measured from 5 to 10 ns, the
ten-cycle runs at fast no longer started in lock. The lagging run's error grew from 40.0 to 42.1 ps and the
leading run's went from -40.0 through zero to +7.2 ps, so lock_sign rose from 1 to 2 and the model differed from
the runs by 64% of the step (against 41% with the release at 20 ns). At tt lock_sign stayed 0 and the model
difference rose from 27 to 34%.

## Cause

The tank reaches its full swing within 4 ns of its kick, and its frequency looks settled within 0.05 MHz from
5 ns on, but vvar and the tail gate keep pulling it down for tens of nanoseconds behind their filters. The start
run measured the frequency early, so the restart's vint correction left the oscillator slow for the ten cycles
that follow.

## Fix

The divider is released at 20 ns again and the frequency measured from 12 to 20 ns, next to the runs it
corrects. A shorter start needs the bias lines and vvar at their oscillating values from the start, as the quad
bench's preset gives them.

## Run

`signoff sim signoff/qpll.toml loop --corner tt` and `--corner fast` on the cells of the detector driver change
with the release at 10 ns (schematic), against the runs with the release at 20 ns on the same cells.
