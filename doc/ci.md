# CI runs

CI is `bash .ci/run` on a fresh clone with an empty HOME on eight cores. It installs the packages, builds the
netlists and the divider's layout, runs the tests, runs `signoff run` on every configuration in `signoff/` side
by side, and prints `signoff/pending` and the table of bench times (`benches/run_times.py`). The specification
aims CI at 30 minutes on eight cores and the whole of signoff at 240 CPU minutes. The wall time is the whole
`.ci/run`, and the CPU total is user plus system time of the whole run by `/usr/bin/time`.

## Run L

All four planted faults were caught in run L:

| Fault | Row | tt | slow | fast |
|---|---|---|---|---|
| cp_int_double_output, the integral pump's output stack doubled | cp_int_up (µA), 60 to 140 | 197.9 | 199.9 | 200.5 |
| cint_unit_on_vfine, one unit of the integral capacitor on vfine | loop_pm (deg), at least 55 | 48.34 | 47.79 | 48.49 |
| presc_carry_stage | monitor_count (counts), at most 1 | 192 | 192 | 192 |
| carry_rising_edge | logic_bench (failures), at most 0 | 28 | | |

Without the faults loop_pm is 62.08, 62.92 and 61.52° and the cp_int bench gives 99.3, 100.4 and 100.5 µA up. The
pump fault now reruns only the cp_int bench (10.8 CPU minutes in run L against 56 when it reran the model bench).

The table is `benches/run_times.py` on run L's folders, as CI prints it. A command bench's CPU is its own
`cpu_s` or the sum of its ngspice runs' CPU, and a deck's is its wall time (one single-threaded ngspice run), all
beside the other runs on eight cores.

| Bench | tt CPU (min) | slow CPU (min) | fast CPU (min) | Wall of one run (min) |
|---|---|---|---|---|
| quad, 20 samples a corner | 70.8 | 78.5 | 41.4 | 1.6 to 9.1 a sample |
| loop | 57.2 | 48.3 | 55.9 | 42.1 to 51.3 |
| flow (OpenROAD on four threads) | 29.4 | | | 31.3 |
| model | 20.4 | 18.6 | 22.0 | 18.2 to 21.0 |
| drift | 19.7 | 19.9 | 20.7 | 10.8 to 11.0 |
| vco | 9.3 | 8.4 | 9.4 | 5.7 to 8.1 |
| presc_window | 9.4 | | | 9.4 |
| cp_int | 4.5 | 3.8 | 4.0 | 3.8 to 4.5 |
| power | 3.2 | | | 9.0 |
| presc | 1.2 | 1.0 | 1.7 | 1.0 to 1.7 |
| spur | 1.5 | 1.5 | 1.5 | 0.9 to 1.1 |
| logic (Icarus, not ngspice) | under 0.1 | | | 3.7 |
| fault cp_int_double_output (cp_int) | 4.3 | 3.7 | 2.9 | 2.9 to 4.3 |
| fault cint_unit_on_vfine (model) | 18.3 | 16.8 | 16.6 | 4.9 to 6.4 |
| fault presc_carry_stage (presc) | 1.2 | 1.6 | 1.4 | 1.2 to 1.6 |
| fault carry_rising_edge (logic) | under 0.1 | | | 1.7 |


## Earlier runs

Commit e521e31 belongs to an earlier history of this work, whose changes commit 8743f28 holds.

| Run | Commit | Wall (min) | CPU (min) | signoff/qpll.toml | What changed |
|---|---|---|---|---|---|
| K | a1dd303 | 76 | 537 | OPEN | tail current from the pump reference |
| L | e521e31 | 84 | 600 | FAIL (quad_error taken off the pending list for the run) | spacing loops, quad samples at equilibrium, pump fault on the cp_int bench |

In run L the pump fault's move to the cp_int bench saved about 45 CPU minutes (10.8 CPU minutes against 56 when
it reran the model bench), and the quad samples, each searching its loops' equilibrium, took 191 CPU minutes
against 89 in run K.
