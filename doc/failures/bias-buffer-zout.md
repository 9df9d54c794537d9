# Bias: vrest output impedance at 20 MHz

## Symptom
The bias bench at tt gave zout_vrest_ohm_20mhz = 223 Ω and a peak of 381 Ω, and a class-A output stage resized for more current still gave 90 Ω at tt and 158 Ω at slow.

## Cause
In a Miller two-stage buffer the closed-loop output impedance above the dominant pole is roughly 1/gm of the output stage divided by the loop gain. The PMOS output device alone gave 2 to 3 mS, and the loop gain at 20 MHz was only about 3.

## Fix
The NMOS sink of the output stage is driven from the first-stage output through a 2 pF MIM (CAB) and biased from nbias through 400 kΩ (RAB), so above about 200 kHz both output devices push and pull. This doubles the output transconductance at no extra current. With the final sizes (9 pF Miller capacitor with 600 Ω in series) the vrest buffer gives 38, 69 and 26 Ω at 20 MHz (tt, slow, fast) and a phase margin of 56 to 73° with 1 to 10 pF of load.

## Run
signoff sim of the bias bench at tt before the change, a loop-gain run of the buffer alone at the three corners, and the bias bench at the three corners after it.
