# Spacing loops: start from the clamp at slow and 5.3 GHz

## Symptom
In `benches/quad_start.sp` at slow with the clock at 5.3 GHz and every line starting at 0.40 V (lifted to
0.414 V by the clamps), the chain toggles (11 rising edges of ck0 and at least 10 of every phase in the last
4 ns), but three of the four detectors read nothing. Over the last two ck0 periods the spacings are 76.1,
85.9, 86.5 and 111.6°, and the detector averages d0 to d3 are -0.002, 0.002, 0.002 and 0.129 V. The ck90 and
ck270 integrators sink 69 nA and 1.83 µA into their lines, which are already at the clamp, and the ck180
integrator, with 0.07 mV of input, sources 19 nA (1.5 mV/µs, its offset). The same lines at 4.5 and 4.8 GHz
at slow, and at every frequency at tt and fast, give spacings near 106 to 111, 90, 90 and 70 to 76°, live detectors and all
three lines rising. At rail 1 the slow 5.3 GHz case reads 85.0, 89.6, 89.3 and 96.2° and its loops fall
towards the equilibrium, but d0 is already down to 0.045 V there.

## Cause
Not known. At slow and 2.65 GHz a detector's pulse is short enough to vanish below a spacing of about 85°
(d0 reads 0.045 V at 85° from rail 1 and 0 V at 76 and 86° from rail 0), so three detectors give no
information and the loops cannot tell where the equilibrium is. Why the phases lead ck0 by 14 to 22° with
their lines at the clamp, the opposite of the lag at 4.5 and 4.8 GHz and of the actuator's curve at slow
(about 18 ps of retard at 0.41 V), has not been found. Candidates are the divider's quadrature at the top of
its range at slow, and the chain's own delay with lines low at that rate. The first window (3.5 to 4.9 ns)
missed an edge of ck270, so the chain also starts late in this case. 5.3 GHz lies just above the model's
band 15 at slow (5.26 GHz), so the band search may never run the clock there at slow, which has not been
checked either.

## Fix
None yet. The cells are unchanged. The case needs the clock path's waveforms at slow and 5.3 GHz with the lines
at 0.41 V (divider outputs, duty of each phase and the detectors' pulses), the highest clock that the band
search reaches at slow, and a longer run that shows whether the lines stay at the clamp.
