# PFD: up and upb crossings 24 ps apart at the slow corner

## Symptom

The complementary outputs crossed within 15 ps of each other at tt but 23.6 ps apart at slow, above the 20 ps that the pumps' current steering allows.

## Cause

The upb path (pass gate and one inverter) shortened its low pulse against the up path (two inverters): upb rose 14.5 ps before up fell at tt, while upb fell only 6 ps after up rose. Both drivers had the same 1/2 µm sizes, so the pass gate's slow rising edge showed up only on one edge.

## Fix

The upb and dnb drivers were resized to 1.2 µm NMOS and 1.6 µm PMOS, which speeds their falling edge and slows their rising edge. The largest skew is now 8.9 ps at tt, 14.0 ps at slow and 5.8 ps at fast.

## Run

benches/pfd.sp at tt, slow and fast (figure skew_ps), before and after the change.
