# Model: the tuning fit missed the settling run's oscillator by 2.3 MHz

## Symptom

On the same phase step the first model and the loop bench's settling run drifted apart by about 2.3 MHz of
oscillator frequency at the lock voltage, so the model's phase error ramped where the settling run's settled, and
step_error_pct was far above the few per cent that the pump and filter figures allow.

## Cause

The tuning fit was a least-squares polynomial in vint and vfine with a free constant term, fitted to eight tuning
points. Its constant did not pass through the band's measured centre, so at the lock voltage the fitted
frequency and the behavioural oscillator of the settling run (which takes the band centre as measured) differed
by 2.3 MHz.

## Fix

Both the settling run's oscillator and the model use the band's measured centre plus cubics through zero in
vint - 0.6 V and vfine - 0.6 V (`cubic_through_zero` of `benches/loop.py`). step_error_pct at tt is then about 3 %.

## Run

The `loop` bench at tt (settling run, schematic) against the model on its step, before and after the change.
