# CI: the logic bench ran past its time-out

## Symptom

In CI run N (commit f2e362e) the logic bench had not finished after its 10 minutes, so logic_bench, logic_cases
and logic_reset gave no value, and the planted fault carry_rising_edge, which needs logic_bench to pass without
it, failed too. The bench had reached its last case. In run M it had taken 2.8 minutes.

## Cause

The host ran every bench about twice as slowly as in run M, also the ones that the change did not touch (the
OpenROAD flow 50.3 CPU minutes against 28.5, presc_window 22.0 against 8.5), and the logic bench started beside
the drift, cold and cp_int benches at a load of about 23 on eight cores. Its Python and Icarus processes got too
small a share of the cores. The loop bench at fast took 84.5 of its 90 minutes in the same run.

## Fix

The time-outs are 30 minutes for the logic bench, 120 for the loop bench, 90 for the flow and the model bench, 45
for the cold bench and 30 for the power bench. The benches themselves are unchanged.

## Run

CI run N, `benches/run_times.py` on its folders, and the logic bench's command log.
