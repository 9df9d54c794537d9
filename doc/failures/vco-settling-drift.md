# VCO: tuning points drift for tens of nanoseconds

## Symptom

The frequency of one tuning point kept moving after start-up: 4784 MHz at 5 ns and 4773 MHz at 29 ns in band 8 at tt, with the swing falling from 0.77 to 0.73 V peak. A 14 ns run read the last window about 5 MHz off the final value.

## Cause

Two nodes settle slowly once the oscillation has grown. The tank common mode drops by about 90 mV, which reaches the varactor gates through the coupling MIMs and returns through the rppd bias resistors, and the tail mirror gate moves with a time constant of the tail's gate capacitance over the diode's transconductance (several nanoseconds at 50 µA). With qpll_bias in place, vvar itself is still settling.

## Fix

The bias resistors were cut from about 4 kΩ to about 1 kΩ (w = 0.5 µm, l = 2 µm), which still leaves their loss well below the coil's. The measurement splits the settled part of the run into three equal windows and extrapolates the frequency with Aitken's delta-squared step. On the 30 ns reference run this lands within about 1 MHz of the final value, and a 12 ns run within about 3 MHz.

## Run

Band 8, vint = vfine = 0.6 V at tt, 24 ns and 30 ns transients with ideal and qpll_bias sources, frequency measured in 1 ns windows.
