# Reference buffer: edges slower than 50 ps

## Symptom

With a 1/2.5 µm input inverter and a 4/10 µm driver, ref_clk had 61 ps rise and 63 ps fall times at tt and 84 and 90 ps at slow, into one PFD input and 50 fF of logic clock load and wire.

## Cause

The driver was sized for about 60 fF at typical only and left no margin for the slow corner.

## Fix

The driver was widened to 7/17.5 µm and the input inverter to 2/5 µm (fanout about 3.5). The edges are now 44 ps at tt, 60 to 62 ps at slow and 36 ps at fast, for 0.025 mW at tt.

## Run

benches/refbuf.sp at tt, slow and fast, before and after the change.
