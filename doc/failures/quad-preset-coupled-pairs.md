# quad preset start leaves a slow duty error

## Symptom
The first preset start of the quad bench held every net of the clock path at its value at a peak of the coil current in a nominal long start, and carried the peak through the coil at the operating point with one current across the tank. Without mismatch at tt the four spacings then carried an alternating part of about 0.2° that decayed with about 3.5 ns, the time constant of the VCO buffer's input coupling. With the tank put on its recorded voltages, the error from 1 ns was still 0.16° against 0.11° from the long start.

## Cause
Two things left a differential charge on the MIMs that couple the tank. The pair conducts at the operating point, so the single current put the tank 15 mV low in common mode and 1.2 mV off in difference. The kit's OSDI devices also keep inner nodes (gate resistance, NQS charge of the rfmode=1 varactors) that .ic cannot set, and they sit at their DC values, while at the current peak the varactors and the buffer input carry their largest current. The fine varactor gates then started 18 mV apart on average, which moved the tank's mean and, through the 10 kΩ and 294 fF input network, the buffer's input by 0.26 mV, which is a duty error of the 4.8 GHz clock.

## Fix
`benches/quad_preset.py` puts one release current on each tank node and solves them by Newton steps on the operating point until the tank is within 20 µV of its recorded voltages. It then offsets the buffer input pair and the fine and main varactor gates differentially until their means over the first four tank periods are within 20 µV of the long start's. Without mismatch the error from 3 ns is then within 0.01° of the error from 6 ns at tt, slow and fast.

## Run
Scratch runs of the quad deck without mismatch at tt and slow from the run folders of `signoff sim signoff/qpll.toml quad --corner tt,slow,fast --samples 0`, with the preset written each way.
