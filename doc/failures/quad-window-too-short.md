# Quad bench: a window too short for its periods

## Symptom
In CI run M one fast sample stopped in its third window with "the window from 7.4E-09 holds too few time
points", after two good windows.

## Cause
Each window must hold two whole ck0 periods from the first ck0 edge after its start, an eighth of a period
after them and two time points more. Windows used to start 0.2 ns after a ck0 edge. Once the search stopped
waiting for a ck0 edge between windows while the averaging nodes are held, a window could start just after an
edge, and at fast (about 0.41 ns a period) a 1.3 ns window then left about 20 ps, which the stop's tolerance and
the time points used up.

## Fix
A window spans 1.5 ns, three periods at 2.4 GHz and a little more.
