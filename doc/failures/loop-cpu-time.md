# Loop: transistor run longer than its time-out

## Symptom

A 100 ns closed-loop run at tt took 595 s, about 24 ms for each 4 ps step, so the 0.8 µs run of the `loop` bench needs about 80 minutes of CPU. The bench is allowed 45 minutes.

## Cause

The plan costed the run at about 5 ms a step for 250 devices. The IP as built has 973 PDK instances (qbuf 235, presc 146, cp_prop 116, bias 93, vco 74 with 24 rfmode=1 varactor fingers, cp_int 64, div16 62, qdiv 55, pfd 38, vwin 27, vcobuf 20, filter 7, refbuf 4 and 32 in the lane loads), about four times as many. The step is set by the 4 ps maximum, because the 4.8 GHz tank and the divider edges are always moving.

## Fix

None inside the bench, because the run length (0.8 µs) and the step (4 ps) are already at the limits the lock rows need. The bench needs `minutes` of at least 100 (or a patience setting) to finish, or the IP needs fewer devices in the blocks that stay idle during the run (presc with mon_en low) and in qbuf.

## Run

The scratch 100 ns run of the `loop` deck at tt, and the `loop` bench at tt.
