# CI runs

CI is `bash .ci/run` on a fresh clone with an empty HOME on eight cores. It installs the packages, builds the
netlists and the divider's layout, runs the tests beside `signoff run` on every configuration in `signoff/`, all
side by side, and prints `signoff/pending` and the table of bench times (`benches/run_times.py`). The specification
aims CI at 30 minutes on eight cores and the whole of signoff at 240 CPU minutes. The wall time is the whole
`.ci/run`, and the CPU total is user plus system time of the whole run by `/usr/bin/time`.

## Run W

Run W is `bash .ci/run` on a fresh clone of commit 13462d1, which after run V drives fast_start in the bias
bench's power-up case as qpll_ctrl drives it and releases pd 20 µs after the supply ramp, in the bias bench and
in the model's bias settling run. It took 53 minutes of wall time (3194 s), of which `signoff run` took 53 (3170
s): 50.1 minutes in the spec check and 2.7 in the planted faults, with the tests (17.6 minutes) and
`signoff/qpll_qdiv.toml` (SIGNOFF PASS) beside the spec check. The whole run used 408 CPU minutes by
`/usr/bin/time` (24309 s of user and 191 s of system time). Nothing else ran on the machine but three readings of
the load (48, 19 and 6 at 10, 30 and 50 minutes).

Every bench used 1.3 to 1.6 times less CPU than in run V, though only the model and cold benches' bias settling
run changed; the machine's model is not recorded for either run. Every row's figure is that of run V except the
model bench's at fast, where the cold start now trims to k 22 instead of 23 (loop_pm 60.54° against 61.29°,
loop_bw 2.26 against 2.34 MHz, jitter 0.378 against 0.372 ps; note "Bias bench: fast_start held high in
power-down"). cold_lock reads 22.147 µs with the 20 µs hold. The four faults gave the figures of run V, and the
quad samples too (tt 1.439°, fast 1.143°, slow stopped after six steps with last residuals of 0.015 to 8.5°).
The tests passed (387).

| Bench | tt CPU (min) | slow CPU (min) | fast CPU (min) | Wall of one run (min) |
|---|---|---|---|---|
| quad, 20 samples a corner (wall) | 93.4 | 92.9 | 67.1 | 2.9 to 11.9 a sample |
| loop | 44.8 | 41.6 | 46.8 | 47.3 to 50.1 |
| model | 15.6 | 14.5 | 18.2 | 16.3 to 16.6 |
| flow (OpenROAD on four threads) | 29.5 | | | 37.7 |
| vco | 8.4 | 8.0 | 9.1 | 14.0 to 15.2 |
| cold (slow, -40 °C) | | 7.1 | | 3.9 |
| drift | 1.8 | 2.1 | 2.2 | 2.3 to 2.7 |
| presc_window (wall) | 5.1 | | | 5.1 |
| presc (wall) | 1.4 | 1.5 | 1.7 | 1.4 to 1.7 |
| spur | 1.2 | 1.1 | 1.2 | 1.4 to 1.5 |
| power | 2.9 | | | 15.1 |
| cp_int (wall) | 0.8 | 0.4 | 0.8 | 0.4 to 0.8 |
| logic (Icarus, not ngspice) | under 0.1 | | | 2.5 |
| fault cint_unit_on_vfine (model) | 12.9 | | | 2.6 |
| fault presc_carry_stage (presc, wall) | 1.0 | 1.0 | 1.2 | 1.0 to 1.2 |
| fault cp_int_double_output (cp_int, wall) | 0.6 | 0.3 | 0.6 | 0.3 to 0.6 |
| fault carry_rising_edge (logic) | under 0.1 | | | 1.1 |

## Run V

Run V is `bash .ci/run` on a fresh clone of commit dce4a2e, which after run U lets the noise estimate run eight
ngspice runs at a time, stops a quad sample's equilibrium search after six steps, and steps the whole-window
prescaler run at up to 40 ps. It took 74 minutes of wall time (4425 s), of which `signoff run` took 73 (4387 s):
68.6 minutes in the spec check and 4.5 in the planted faults, with the tests (26 minutes) and
`signoff/qpll_qdiv.toml` (SIGNOFF PASS) beside the spec check. The whole run used 556 CPU minutes by
`/usr/bin/time` (33165 s of user and 219 s of system time), on the same machine as run U, with nothing else on it
but a one-line load sampler.

The last quad sample started at 58.5 minutes (60.9 in run U), presc_window ran from 60.9 to 69.1 minutes beside
the loop bench, which ended at 62.0 to 67.5, and the model fault took 4.4 minutes (6.2). Every row's figure is
that of run U, and so are the four faults' (cp_int_up 197.9 to 200.5 µA, loop_pm_typical 48.35°, monitor_count
192, logic_bench 28). The quad samples at tt and fast took the same steps as in run U (tt 3 or 4, fast 3 to 6) and
gave 1.439° and 1.143°; at slow the searches stopped after six steps with last residuals of 0.015 to 8.5°. The
tests passed (389). The table is `benches/run_times.py` on run V's folders, as CI prints it, read as under run U.

| Bench | tt CPU (min) | slow CPU (min) | fast CPU (min) | Wall of one run (min) |
|---|---|---|---|---|
| quad, 20 samples a corner (wall) | 119.7 | 131.8 | 89.2 | 3.6 to 16.2 a sample |
| loop | 59.6 | 55.2 | 62.9 | 61.4 to 66.9 |
| model | 21.7 | 20.4 | 24.9 | 22.5 to 23.0 |
| flow (OpenROAD on four threads) | 37.1 | | | 49.3 |
| vco | 11.8 | 11.2 | 12.5 | 19.7 to 21.2 |
| cold (slow, -40 °C) | | 10.6 | | 5.6 |
| presc_window (wall) | 8.2 | | | 8.2 |
| drift | 2.4 | 3.1 | 3.3 | 3.3 to 3.6 |
| power | 3.9 | | | 19.9 |
| presc (wall) | 2.3 | 2.5 | 2.8 | 2.3 to 2.8 |
| spur | 1.7 | 1.8 | 1.9 | 2.0 to 2.3 |
| cp_int (wall) | 1.1 | 0.4 | 1.3 | 0.4 to 1.3 |
| logic (Icarus, not ngspice) | under 0.1 | | | 4.1 |
| fault cint_unit_on_vfine (model) | 21.0 | | | 4.4 |
| fault presc_carry_stage (presc, wall) | 1.8 | 1.9 | 2.0 | 1.8 to 2.0 |
| fault cp_int_double_output (cp_int, wall) | 1.0 | 0.5 | 0.9 | 0.5 to 1.0 |
| fault carry_rising_edge (logic) | under 0.1 | | | 2.0 |

## Run U

Run U is `bash .ci/run` on a fresh clone of commit b86d701 (the main configuration twelve runs at a time, and the
capacitor fault judged on loop_pm_typical at tt alone). It took 82 minutes of wall time (4911 s), of which
`signoff run` took 81 (4880 s): 75 minutes in the spec check and 6.3 in the planted faults, with the tests (24.5
minutes) and `signoff/qpll_qdiv.toml` (SIGNOFF PASS) beside the spec check. The whole run used 576 CPU minutes
by `/usr/bin/time` (34308 s of user and 226 s of system time). Nothing else ran on the machine but a one-line
load sampler.

The load was 45 to 67 for the first 15 minutes, when every bench's tuning points ran eight at a time, and 15 to
20 from 40 minutes on. Under that load each run's CPU time grew: the model bench at tt took 1237 s of CPU against
869 s alone (`signoff sim` at a load of about 4), and the loop bench at tt 3418 s against 2966 s. The loop bench
ended at 62 to 68 minutes, the last quad sample started at 61, and the project's benches (spur, presc, logic,
cold, drift, cp_int and presc_window, whose rows follow the quad row) started at 61 to 66. presc_window then ran
on alone until 75 minutes, the tail of the spec check. In the faults the model run at tt took 6.2 minutes, of
which its noise runs, two ngspice runs at a time, took about five.

`signoff/qpll.toml` ended SIGNOFF OPEN with every figure as in run S: quad_error not measured (tt 1.439°, fast
1.143° over 20 samples each, loops open 6.54° and 4.63°; at slow none of the 20 samples reached its equilibrium
in 8 steps, last residuals 0.018 to 9.96°), drift_window -411.68, -480.87 and -279.17 mV, and every other row met,
loop_pm_typical with 62.03°. All four planted faults were caught: cp_int_up 197.9, 199.9 and 200.5 µA,
loop_pm_typical 48.35°, monitor_count 192 and logic_bench 28. The tests passed (389).

The table is `benches/run_times.py` on run U's folders, as CI prints it. A command bench's CPU is its own
`cpu_s` or the sum of its ngspice runs' CPU, and a deck's is its wall time (one single-threaded ngspice run,
which at a load of 15 to 45 got a third to half of a core), so the quad figures overstate its CPU.

| Bench | tt CPU (min) | slow CPU (min) | fast CPU (min) | Wall of one run (min) |
|---|---|---|---|---|
| quad, 20 samples a corner (wall) | 141.2 | 140.4 | 93.0 | 3.8 to 13.0 a sample |
| loop | 60.9 | 57.0 | 63.4 | 61.8 to 67.7 |
| model | 20.6 | 19.1 | 24.4 | 23.9 to 30.9 |
| flow (OpenROAD on four threads) | 37.7 | | | 48.4 |
| vco | 11.3 | 10.8 | 12.6 | 16.4 to 18.4 |
| presc_window (wall) | 10.8 | | | 10.8 |
| cold (slow, -40 °C) | | 10.2 | | 5.2 |
| drift | 2.6 | 3.0 | 3.2 | 3.1 to 3.2 |
| power | 3.6 | | | 17.0 |
| presc (wall) | 2.4 | 2.5 | 2.6 | 2.4 to 2.6 |
| spur | 2.1 | 2.0 | 2.2 | 2.3 to 2.5 |
| cp_int (wall) | 1.1 | 0.4 | 1.1 | 0.4 to 1.1 |
| logic (Icarus, not ngspice) | under 0.1 | | | 3.9 |
| fault cint_unit_on_vfine (model) | 19.3 | | | 6.2 |
| fault presc_carry_stage (presc, wall) | 1.5 | 1.5 | 1.5 | 1.5 |
| fault cp_int_double_output (cp_int, wall) | 0.8 | 0.4 | 0.9 | 0.4 to 0.9 |
| fault carry_rising_edge (logic) | under 0.1 | | | 1.5 |

## Earlier runs
Run S (commit 6118c65) took 124 minutes (7414 s) and 853 CPU minutes: 102.5 minutes in the spec check, bound by
the CPU, and 20.3 in the faults, where the model fault ran its tt and slow corners side by side and then fast,
about 10 minutes each. Its figures are those of run U. Its loop bench took 80.5, 75.2 and 86.0 CPU minutes at tt,
slow and fast, the model bench 32.5, 30.3 and 37.5, the flow 48.8 and the vco bench 16.5, 14.3 and 17.2, about 1.3
to 1.6 times their figures in run U. Run T (commit 0a9b11e, the main configuration twelve runs at a time) was read
only up to 49 minutes, and the landing run of commit 0857403, with its benches, did not finish within 7200 s.


Commit e521e31 belongs to an earlier history of this work, whose changes commit 8743f28 holds, and commits f2e362e,
6a0aceb, e2ef45e, 1559d43, d9ddc67, 6118c65, 0a9b11e and 0857403 to a later one that did not land, whose changes
commit d73c9c6 holds. Commits 7d460fc and 1489615, which other pages name, are not in this history either.

| Run | Commit | Wall (min) | CPU (min) | signoff/qpll.toml | What changed |
|---|---|---|---|---|---|
| K | a1dd303 | 76 | 537 | OPEN | tail current from the pump reference |
| L | e521e31 | 84 | 600 | FAIL (quad_error taken off the pending list for the run) | spacing loops, quad samples at equilibrium, pump fault on the cp_int bench |
| M | 6e14897 | 82 | 577 | OPEN | low clamp on the loops' lines, equilibrium search by Newton steps with Broyden's update |
| N | f2e362e | 171 | 1207 | FAIL (the logic bench past its 10-minute time-out, and the fault that needs it) | pump reference and vvar up inside fast start, the cold bench, stepped pump runs at three cycles a step |
| P | e2ef45e | stopped at 20 minutes | | | the tests beside sign-off: the GA reproduction test ran past its 10-minute time-out there |
| Q | 1559d43 | 134 | 968 | OPEN (and `signoff/qpll_qdiv.toml` FAIL, its fmax run at fast past its 45-minute time-out) | the tests beside sign-off, the cp_int bench's DC sweeps apart, quad steps of at most 4 ps, stepped pump runs at two cycles a step |
| R | d9ddc67 | stopped at 58 minutes, with a loop bench `signoff sim` at tt beside it | | | the drift bench without the held-codes case and the capacitor fault on a filter row, which the specification's model fault rules out |
| S | 6118c65 | 124 | 853 | OPEN | the drift bench without the held-codes case, no second start run, the model bench's runs side by side |
| T | 0a9b11e | read up to 49 minutes; its landing run passed 7200 s | | | the main configuration twelve runs at a time |

In run L the pump fault's move to the cp_int bench saved about 45 CPU minutes (10.8 CPU minutes against 56 when
it reran the model bench), and the quad samples, each searching its loops' equilibrium, took 191 CPU minutes
against 89 in run K.

Run M took 82 minutes, 67 in the spec check and 11 in the faults; its quad samples took 207 CPU minutes and its
loop bench 48 to 54 CPU minutes a corner. In run N every bench ran about twice as slowly as in run M,
also the ones that the change did not touch (the flow 50.3 CPU minutes against 28.5, presc_window 22.0
against 8.5), and the logic bench, started beside the drift, cold and cp_int benches at a load of about 23, ran
past its 10 minutes (`doc/failures/ci-logic-timeout.md`). Commit 6a0aceb raised the time-outs; its own CI run O
was stopped when the machine restarted, and its landing run did not finish within 7200 s (`doc/failures/ci-time-limit.md`).
