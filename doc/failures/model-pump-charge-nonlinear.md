# Model: the pumps' static currents did not give their charge per cycle

## Symptom

A model whose pumps delivered their static currents (143 µA proportional, 100 µA integral at tt) for the PFD's
phase error put less charge on the filter each cycle than the settling run, and its phase step settled slower.

## Cause

Driven by the real PFD, each pump's charge per cycle is not its static current times the error. Near zero error
the slope is about 167 µA for the proportional pump and 124 µA for the integral pump at tt, because both switches
are on for the reset pulse and the switches' charge injection depends on the error. At zero error the pumps put
-1.36 fC (proportional) and -0.32 fC (integral) on their nets.

## Fix

The model's fit holds a charge table of each pump, measured with qpll_pfd driving both pumps at errors of 0, ±20,
±60 and ±150 ps (`pump_fit` of `qpll/model/blocks.py`), and the model completes each pump's charge to the
table's value at the PFD reset. The linearised loop takes the pump currents as the table's slope at zero error.

## Run

The `model` and `loop` benches at tt (schematic fits), before and after the change.
