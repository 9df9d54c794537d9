# CI: the flow bench ran past its time-out

## Symptom

In the CI run of commit b887dca the flow bench had not finished after its 30 minutes, so logic_setup, logic_hold
and logic_route gave no value. In run G it had taken 24.4 minutes.

## Cause

Without the run store every bench simulates all its runs, and the spec check kept a load of about 30 on eight
cores for most of its 51 minutes. The OpenROAD flow, which runs on four threads, got a smaller share of the cores
than before and ran past the time-out that had been set near its earlier wall time.

## Fix

The flow bench's time-out is 60 minutes. The flow itself is unchanged.

## Run

CI run of commit b887dca, flow bench.
