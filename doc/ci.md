# CI runs

CI is `bash .ci/run` on a fresh clone with an empty HOME on eight cores. It installs the packages, builds the
netlists and the divider's layout, runs the tests, runs `signoff run` on every configuration in `signoff/` side
by side, and prints `signoff/pending` and the table of bench times (`benches/run_times.py`). The specification
aims CI at 30 minutes on eight cores and the whole of signoff at 240 CPU minutes. The wall time is the whole
`.ci/run`, and the CPU total is user plus system time of the whole run by `/usr/bin/time`.

## Run M

Run M is `bash .ci/run` on a fresh clone of commit 6e14897. It took 82 minutes of wall time (4922 s), of which
`signoff run` took 79 (4712 s): 67 minutes in the spec check and 11 in the planted faults, with
`signoff/qpll_qdiv.toml` beside them. The whole run used 577 CPU minutes by `/usr/bin/time`, and the bench table
below, which counts a deck by its wall time, gives 552 CPU minutes for the spec check and 62 for the faults.
That is over run K's 76 minutes and 537 CPU minutes. The quad samples, each searching its loops' equilibrium,
took 207 CPU minutes against 89 in run K. What dominates besides them is the loop bench's whole-IP runs (48 to
54 CPU minutes a corner), the flow, the drift bench and the model bench. `signoff/qpll.toml` ended SIGNOFF OPEN
(quad_error not measured, drift_window missed, both in `signoff/pending`), and `signoff/qpll_qdiv.toml` ended
SIGNOFF PASS.

All four planted faults were caught:

| Fault | Row | tt | slow | fast |
|---|---|---|---|---|
| cp_int_double_output, the integral pump's output stack doubled | cp_int_up (µA), 60 to 140 | 197.9 | 199.9 | 200.5 |
| cint_unit_on_vfine, one unit of the integral capacitor on vfine | loop_pm (deg), at least 55 | 48.34 | 47.79 | 48.49 |
| presc_carry_stage | monitor_count (counts), at most 1 | 192 | 192 | 192 |
| carry_rising_edge | logic_bench (failures), at most 0 | 28 | | |

Without the faults loop_pm is 62.08, 62.92 and 61.52° and the cp_int bench gives 99.3, 100.4 and 100.5 µA up.

The table is `benches/run_times.py` on run M's folders, as CI prints it. A command bench's CPU is its own
`cpu_s` or the sum of its ngspice runs' CPU, and a deck's is its wall time (one single-threaded ngspice run), all
beside the other runs on eight cores.

| Bench | tt CPU (min) | slow CPU (min) | fast CPU (min) | Wall of one run (min) |
|---|---|---|---|---|
| quad, 20 samples a corner | 76.6 | 81.7 | 48.6 | 1.7 to 5.8 a sample |
| loop | 50.9 | 47.6 | 54.0 | 43.0 to 47.1 |
| flow (OpenROAD on four threads) | 28.5 | | | 29.4 |
| model | 18.5 | 17.0 | 19.7 | 15.8 to 19.4 |
| drift | 18.1 | 18.5 | 19.0 | 10.5 to 10.7 |
| vco | 8.1 | 7.5 | 8.5 | 4.9 to 6.7 |
| presc_window | 8.5 | | | 8.5 |
| cp_int | 4.7 | 3.7 | 4.0 | 3.7 to 4.7 |
| power | 3.1 | | | 8.9 |
| presc | 0.6 | 1.0 | 1.3 | 0.6 to 1.3 |
| spur | 0.9 | 0.9 | 0.9 | 0.7 |
| logic (Icarus, not ngspice) | under 0.1 | | | 2.8 |
| fault cp_int_double_output (cp_int) | 4.0 | 3.2 | 4.1 | 3.2 to 4.1 |
| fault cint_unit_on_vfine (model) | 17.5 | 16.1 | 14.1 | 4.3 to 7.6 |
| fault presc_carry_stage (presc) | 1.1 | 1.1 | 1.1 | 1.1 |
| fault carry_rising_edge (logic) | under 0.1 | | | 1.2 |

## Earlier runs

Commit e521e31 belongs to an earlier history of this work, whose changes commit 8743f28 holds.

| Run | Commit | Wall (min) | CPU (min) | signoff/qpll.toml | What changed |
|---|---|---|---|---|---|
| K | a1dd303 | 76 | 537 | OPEN | tail current from the pump reference |
| L | e521e31 | 84 | 600 | FAIL (quad_error taken off the pending list for the run) | spacing loops, quad samples at equilibrium, pump fault on the cp_int bench |
| M | 6e14897 | 82 | 577 | OPEN | low clamp on the loops' lines, equilibrium search by Newton steps with Broyden's update |

In run L the pump fault's move to the cp_int bench saved about 45 CPU minutes (10.8 CPU minutes against 56 when
it reran the model bench), and the quad samples, each searching its loops' equilibrium, took 191 CPU minutes
against 89 in run K.
