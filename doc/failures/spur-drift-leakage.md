# Spur bench: vint drift read as ripple

## Symptom
The 150 MHz component of vint read 31 µV over 40 to 160 ns and 19 µV over 50 to 200 ns at typical, with the same pump run, while the vfine reading barely moved.

## Cause
At lock the pumps leave about 1 fC of net charge a cycle on the 20 pF, so vint ramps by about 7.6 mV/µs. A ramp over the record is not periodic and leaks into every bin of the FFT, by about D/(πn) for a rise D over n periods. Over 20 periods a 1 mV rise adds about 16 µV, as much as the ripple itself.

## Fix
The tone measurement subtracts the straight line between the ends of its whole periods before the FFT, which is exact for a periodic signal plus a linear drift. A test with a 2 mV ramp under a 20 µV tone checks it. The vint reading at typical is now 20 µV over 50 to 200 ns.
