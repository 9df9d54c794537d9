# Spacing loops: fastest mode near its margin

## Symptom
In the quad bench the actuators gave about 90 °/V near mid at tt (the secant gains of the equilibrium search,
72 °/V at slow and fast), three times the 30 °/V that qpll_qloop was first sized for. An AC run of one
integrator of that first cut (tail equal to the bias diode, 6.3 pF), scaled by the detector and actuator gains
and the averaging pole, left the fastest of the three modes 15° of phase margin at 1.1 MHz at tt, and 7° with 30 %
more actuator gain.

## Cause
The integrators' NMOS mirrors are long (3/24 µm) for offset, which puts their poles below 1 MHz, and the fastest
mode crosses at 3.41 times one loop's unity gain.

## Fix
Each tail now carries a third of the diode's current (4/6 µm), each PMOS mirror device is 1.25/15 µm so that its
diode stays near vdd/2 at that current, and each integrating capacitor is 12.6 pF. The fastest mode crosses at
316 kHz with 51° at tt and keeps 37° at 1.6 times the actuator gain. The tail alone, without the PMOS mirror,
moved the integrators' nominal offset from 0.02 to -0.72 mV at tt, which the rescaled mirror took back to
0.02 mV. The slowest mode's time constant rose to 2.6 µs at tt and 3.7 µs at slow.
