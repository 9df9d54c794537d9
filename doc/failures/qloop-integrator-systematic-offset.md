# Spacing loops: integrator systematic offset

## Symptom
After the NMOS mirrors of the integrators were lengthened to 3/24 µm and the PMOS mirror with them, each
integrator's offset averaged 0.5 to 0.8 mV over twelve mismatch seeds at tt, against 0.07 mV with the shorter
mirrors. An offset common to the three integrators moves the end spacings by 1.5 times its value in degrees,
so 0.77 mV would have cost 0.37°.

## Cause
The output current is the PMOS mirror's drain current less the output NMOS mirror's. With the output at mid,
the two NMOS mirrors cancel each other's drain voltage error only when the PMOS diode's drain sits at vdd/2,
and the long PMOS diode sat near 0.7 V below vdd.

## Fix
The PMOS mirror went back to 4 x 2.5/10 µm, whose diode sits near vdd/2, and only the NMOS mirrors stayed
long. With the committed cell the qloop bench gives 0.017 mV nominal at tt and 0.29 to 0.40 mV one sigma over
16 samples. The diode moves off vdd/2 at the other corners, so the nominal offset is +0.47 mV at slow and
-0.38 mV at fast, which the spacing loops guide lists with the rest-point errors it causes.
