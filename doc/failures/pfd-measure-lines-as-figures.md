# Benches: measure results read as figures

## Symptom

The first run of benches/pfd.sp through signoff listed up_on, dn_off, p_avg and every other intermediate measure beside the real figures.

## Cause

A `meas` in the control block prints its result as `name = value`, which is the same form as a figure, so signoff took every measure as a figure.

## Fix

Every measure in the benches of this block group is redirected (`meas ... > /dev/null`). A measure that fails still prints its error, so a missing crossing still voids the run.

## Run

signoff sim of the pfd bench at tt before and after the change.
