# qdiv divides flag passes a stalled divider

## Symptom
On a trial bias line at the fast_hot_low crossing (ff, 1.14 V, 125 °C), the qdiv bench's 70 % case printed
divides_bias70_ok = 1 while the divider's outputs swung 0.01 mV. The flag tested only the output period and the
I to Q skew.

## Cause
The clock couples into the stalled latches through their gate capacitance, so the outputs still cross zero at
half the tank frequency with a quadrature lag, only a few microvolts apart.

## Fix
The bench now counts a divider as working only when its output also swings at least 100 mV, half the 200 mV that
the crossings ask of it. With the committed cells the qdiv bench still prints every divides flag as 1 at tt, slow
and fast (`signoff sim signoff/qpll.toml qdiv`, extracted divider), the lowest swing being 212 mV in the 70 % case
at slow.
