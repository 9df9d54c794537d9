# CI runs

CI is `bash .ci/run` on a fresh clone with an empty HOME on eight cores. It installs the packages, builds the
netlists and the divider's layout, runs the tests beside `signoff run` on every configuration in `signoff/`, all
side by side, and prints `signoff/pending` and the table of bench times (`benches/run_times.py`). The specification
aims CI at 30 minutes on eight cores and the whole of signoff at 240 CPU minutes. The wall time is the whole
`.ci/run`, and the CPU total is user plus system time of the whole run by `/usr/bin/time`.

## Run S

Run S is `bash .ci/run` on a fresh clone of commit 6118c65. It took 124 minutes of wall time (7414 s), of which
`signoff run` took 123 (7369 s): 102.5 minutes in the spec check and 20.3 in the planted faults, with the tests
and `signoff/qpll_qdiv.toml` beside the spec check. The whole run used 853 CPU minutes by `/usr/bin/time`, against
968 in run Q on the same machine, and it ran over the 7200 s that CI is given. Nothing else ran on the machine but
a sampler that read the ngspice processes' CPU times every 15 s. The cuts against run Q are in
`doc/failures/ci-time-limit.md`: the drift bench without the held-codes case (12.5 CPU minutes against 84.7), no
second start run before the ten-cycle runs, and the model bench's tuning points, noise runs and ISF runs side by
side.

The loop bench ended at 69 to 75 minutes and the model bench at 31 to 40. The 60 quad samples ran from 34 to 90
minutes, eight at a time once the loop bench ended, and the project's benches (presc_window first, then cold,
drift and cp_int) started only at 88 to 90 minutes, because signoff starts the runs in the order of the rows and
the project's rows follow the specification's. presc_window then ran alone for most of its 14 minutes. The model
fault, given a quarter of the eight cores as each fault is, ran its tt and slow corners side by side and then
fast, about 10 minutes each.

`signoff/qpll.toml` ended SIGNOFF OPEN (quad_error not measured: tt 1.44°, fast 1.14° over 20, slow 0/20 reached
equilibrium; drift_window -412, -481 and -279 mV; all else met), with every figure as in run Q but the ten-cycle
runs' first errors (39.1 to 42.0 ps and -38.0 to -41.4 ps against 39.9 to 40.0 and -40.0 to -40.1, the moved start's
feedback edge being scaled, not run) and the static offsets that follow from them (-0.62, -6.75 and -1.96 ps at tt,
slow and fast against -0.59, -6.77 and -1.97). `signoff/qpll_qdiv.toml` ended SIGNOFF PASS, its spec check in 44
minutes beside the main configuration. The tests passed (389, in 35 minutes beside sign-off).

All four planted faults were caught, with the same figures as in run Q:

| Fault | Row | tt | slow | fast |
|---|---|---|---|---|
| cp_int_double_output, the integral pump's output stack doubled | cp_int_up (µA), 60 to 140 | 197.9 | 199.9 | 200.5 |
| cint_unit_on_vfine, one unit of the integral capacitor on vfine | loop_pm (deg), at least 55 | 48.35 | 47.94 | 48.82 |
| presc_carry_stage | monitor_count (counts), at most 1 | 192 | 192 | 192 |
| carry_rising_edge | logic_bench (failures), at most 0 | 28 | | |

The table is `benches/run_times.py` on run S's folders, as CI prints it. A command bench's CPU is its own
`cpu_s` or the sum of its ngspice runs' CPU, and a deck's is its wall time (one single-threaded ngspice run), all
beside the other runs on eight cores.

| Bench | tt CPU (min) | slow CPU (min) | fast CPU (min) | Wall of one run (min) |
|---|---|---|---|---|
| quad, 20 samples a corner | 108.8 | 91.9 | 69.1 | 2.8 to 8.0 a sample |
| loop | 80.5 | 75.2 | 86.0 | 68.7 to 75.3 |
| model | 32.5 | 30.3 | 37.5 | 30.8 to 40.3 |
| flow (OpenROAD on four threads) | 48.8 | | | 55.6 |
| vco | 16.5 | 14.3 | 17.2 | 10.6 to 12.5 |
| cold (slow, -40 °C) | | 16.0 | | 7.0 |
| presc_window | 14.2 | | | 14.2 |
| drift | 3.7 | 4.3 | 4.5 | 3.4 to 3.8 |
| spur | 2.7 | 2.5 | 2.7 | 1.6 to 1.9 |
| presc | 1.7 | 2.3 | 2.5 | 1.7 to 2.5 |
| power | 5.7 | | | 19.2 |
| cp_int | 1.2 | 0.6 | 1.2 | 0.6 to 1.2 |
| logic (Icarus, not ngspice) | under 0.1 | | | 4.9 |
| fault cp_int_double_output (cp_int) | 2.1 | 1.0 | 1.9 | 1.0 to 2.1 |
| fault cint_unit_on_vfine (model) | 29.5 | 28.1 | 30.5 | 9.5 to 10.6 |
| fault presc_carry_stage (presc) | 3.6 | 3.5 | 1.9 | 1.9 to 3.6 |
| fault carry_rising_edge (logic) | under 0.1 | | | 4.6 |

Commit 0a9b11e, after 6118c65, runs `signoff run -j 12` on the main configuration, so that the project's benches start
beside the last quad samples and each fault gets three cores, which lets the model fault run its three corners
together, and gives the vco, power and presc_window benches an hour before their time-out. From run S that is
expected to take some 10 minutes off the spec check's tail and about 9 off the faults. Its CI run T (`bash .ci/run`
on a fresh clone of commit 0a9b11e, empty HOME) had run 49 minutes when these figures were read, and no verdict
or total of it is recorded. Up to then the vco benches took 27 to 29 minutes (10.6 to 12.5 in run S, where they started after the
power bench), the power bench 25, the model bench 39 to 46, the flow 48, the loop bench's start runs ended at
44 to 46 minutes against about 35 in run S, and 21 quad samples had started against about 8 in run S at the
same time.

## Earlier runs

Commit e521e31 belongs to an earlier history of this work, whose changes commit 8743f28 holds.

| Run | Commit | Wall (min) | CPU (min) | signoff/qpll.toml | What changed |
|---|---|---|---|---|---|
| K | a1dd303 | 76 | 537 | OPEN | tail current from the pump reference |
| L | e521e31 | 84 | 600 | FAIL (quad_error taken off the pending list for the run) | spacing loops, quad samples at equilibrium, pump fault on the cp_int bench |
| M | 6e14897 | 82 | 577 | OPEN | low clamp on the loops' lines, equilibrium search by Newton steps with Broyden's update |
| N | f2e362e | 171 | 1207 | FAIL (the logic bench past its 10-minute time-out, and the fault that needs it) | pump reference and vvar up inside fast start, the cold bench, stepped pump runs at three cycles a step |
| P | e2ef45e | stopped at 20 minutes | | | the tests beside sign-off: the GA reproduction test ran past its 10-minute time-out there |
| Q | 1559d43 | 134 | 968 | OPEN (and `signoff/qpll_qdiv.toml` FAIL, its fmax run at fast past its 45-minute time-out) | the tests beside sign-off, the cp_int bench's DC sweeps apart, quad steps of at most 4 ps, stepped pump runs at two cycles a step |
| R | d9ddc67 | stopped at 58 minutes, with a loop bench `signoff sim` at tt beside it | | | the drift bench without the held-codes case and the capacitor fault on a filter row, which the specification's model fault rules out |

In run L the pump fault's move to the cp_int bench saved about 45 CPU minutes (10.8 CPU minutes against 56 when
it reran the model bench), and the quad samples, each searching its loops' equilibrium, took 191 CPU minutes
against 89 in run K.

Run M took 82 minutes, 67 in the spec check and 11 in the faults; its quad samples took 207 CPU minutes and its
loop bench 48 to 54 CPU minutes a corner. In run N every bench ran about twice as slowly as in run M,
also the ones that the change did not touch (the flow 50.3 CPU minutes against 28.5, presc_window 22.0
against 8.5), and the logic bench, started beside the drift, cold and cp_int benches at a load of about 23, ran
past its 10 minutes (`doc/failures/ci-logic-timeout.md`). Commit 6a0aceb raised the time-outs; its own CI run O
was stopped when the machine restarted, and its landing run did not finish within 7200 s (`doc/failures/ci-time-limit.md`).
