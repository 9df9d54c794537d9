# CI: the landing run passed its 7200 s

## Symptom

The CI of commit 6a0aceb, which brought the cold start at ss, 1.14 V and -40 °C and its bench, did not finish
within the 7200 s that CI is given: its tests took 495 s, and both sign-off runs were still going when it was
stopped. CI run N of commit f2e362e, on a fresh clone on this machine, took 171 minutes (10282 s) and 1207 CPU
minutes by `/usr/bin/time`, where run M had taken 82 minutes and 577 CPU minutes.

## Cause

The hosts ran the same work about twice as slowly as in run M: the flow, which the change did not touch, took
50.3 CPU minutes against 28.5, and the tests 635 s in run N. The landing host ran the tests in 495 s, about 0.8 of
run N's time. The spec check is bound by the CPU: in run N it kept 7.4 of the eight cores busy on average, so its
wall time follows its CPU minutes, and the tests ran alone before it. The largest shares in run N were the quad
samples (439 CPU minutes), the loop bench (271), the stepped pump runs of the sixteen block fits in the spec check
and the faults (about 165), the drift bench (120), and the model bench (108) with as much again for the planted
fault on the phase margin. The cp_int bench ran six transients of 22 ns, about 9 minutes a corner, in the spec
check and again in the pump fault, whose rows read only its DC sweeps.

## Fix

- The tests run beside sign-off, on one core, and their log is printed when sign-off ends. In the first CI run of
  this change the GA reproduction test, about 7 minutes alone, ran past its 10-minute time-out there (the run was
  stopped), so that time-out, which only ends a hung run, is an hour.
- The cp_int bench keeps its DC sweeps, the preset and the pump_en-off check, all that cp_int_up, cp_int_down and
  the pump fault read, and the reset pulse's charge moved to its own deck, `benches/cp_int_charge.sp`, on the same
  circuit (`spice/cp_int_bench.spice`), which `make crossings` runs beside it. The cp_int bench at tt took 33 s,
  and the charge deck printed the same figures as the whole deck of run N.
- The quad samples take steps of at most 4 ps instead of 2 ps. On run N's samples 2 and 3 at tt and 1 and 7 at
  fast the spacing error moved by at most 0.008° (tt seed 3: 0.3062° against 0.2988°), inside the search's own
  tolerance, and seed 3 at tt took 217 s against 262 s. At slow, seed 16, whose search had met its tolerance at its
  last step with 2 ps steps (0.938°), ended 0.006° above it (residual 0.026°); seed 2 missed it either way.
- The stepped pump runs take two cycles a step and measure the second. In run N the second cycle gave each pump's
  charge within 2.5 % of the mean of the second and third, which still drift by as much. The model bench at tt then
  gave a phase margin of 62.03°, 2.190 MHz, 0.378 ps and a lock in 22.147 µs, against 62.02°, 2.196 MHz, 0.378 ps
  and 22.147 µs in run N.
- In run Q, beside the tests and the main configuration, the divider's fmax run at fast passed its 45-minute
  time-out (42.5 minutes in run N, 17.5 alone), so `signoff/qpll_qdiv.toml` failed there; that time-out is 90
  minutes since, checked only by that configuration run alone (SIGNOFF PASS), not by a whole CI run.

- After run Q: the drift bench tunes the oscillator alone, and the loop model's held-codes case, which no row
  reads (24 of the bench's 28 CPU minutes a corner in run Q), is the drift_held bench, which sign-off does not
  run. The drift bench at tt then took 3.6 minutes and 4.9 CPU minutes and gave the same window margin (-411.68
  mV).
- The ten-cycle runs no longer wait for a second start run at the moved vint (444 to 472 s of ngspice CPU a
  corner in run Q, on the loop bench's longest path): the moved start's second feedback edge is the start run's
  scaled by the measured frequency over 4.8 GHz, within 1.5 ps of the second start runs of run Q, and the
  ten-cycle runs measure the frequency left themselves before the reference starts.
- The model bench runs its tuning points eight at a time, its noise pool with eight workers, so that the edge
  paths start beside the pump fit instead of after it, and its three ISF runs together. Alone at tt it took 8.2
  minutes (before the ISF change) with the figures of run Q; in the fault after the spec check, where it runs
  nearly alone, each corner took 9.5 to 10.6 minutes in run S.
- monitor_window comes first of the project's rows, because signoff starts the runs in the order of the rows and
  its one transient is the longest of them.
- After run S: the main configuration is given twelve runs at a time (`signoff run -j 12`), so that the project's
  benches start beside the last quad samples instead of after them, and each fault gets three cores, which lets
  the model fault run its three corners together; the vco, power and presc_window benches get an hour before
  their time-out. Of its CI run T only the first 49 minutes are recorded, with no verdict (`doc/ci.md`).
- Moving the capacitor fault from loop_pm to a new pole row on an AC run of the filter, which would have saved the
  model fault's 78 CPU minutes and most of its 20 minutes: left out, because the specification asks that one of
  the circuit faults move a row of the model. Its CI run (R) was stopped.
- The landing run of commit 0857403 (after 0a9b11e, with run T's benches and twelve runs at a time) did not finish
  within 7200 s either. After it, the capacitor fault is judged on loop_pm_typical, a row of the project's
  configuration that holds the model's phase margin at tt alone (loop_pm holds it at every corner), so that the
  fault runs the model bench once instead of three times: 48.35° against at least 55 in CI runs U and V. CI run U of that commit (b86d701) took 82
  minutes and 576 CPU minutes, where run S had taken 124 and 853: benches that no change since run S touched (the
  loop, model, vco and flow benches) took 1.3 to 1.6 times less CPU in run U, at a higher load, so the host ran
  faster that day, and a host as slow as run S's would still take 105 to 130 minutes.
- After run U, whose spec check ended with presc_window alone for six minutes and whose model fault spent about five
  of its six minutes in noise runs held two at a time: the noise estimate runs up to eight ngspice runs at a time
  (the same figures at tt with `signoff sim`), a quad sample's equilibrium search stops after six steps instead
  of eight (in run U every tt sample converged in 3 or 4 steps, every fast one in 3 to 6, and no slow one in 8),
  and the whole-window prescaler run steps at up to 40 ps instead of 15 (count, carries and residual the same on
  run U's deck, with 382 s of CPU against 545; 80 ps took as long as 40). CI run V of that commit (dce4a2e) took
  74 minutes and 556 CPU minutes on the same machine as run U: the spec check ended at 68.6 minutes with
  presc_window beside the loop bench instead of alone after it, the faults took 4.5 minutes against 6.3, and every
  figure was that of run U. On a host as slow as run S's that would be 95 to 120 minutes, so the 7200 s still
  holds only on a host like this one, and it is far from the specification's 30.

Tried and left out:

- The stepped pump runs with steps of at most 10 ps: 33 % less CPU, but the pin errors moved by 0.3 to 0.45 ps
  and the charges by up to 0.1 fC (4 % at 20 ps of error), at tt.
- The settling run with steps of at most 20 ps: about half the CPU, but the cycle errors moved by up to 1.5 ps.
- ngspice's KLU solver: the quad deck stops at its first operating point ("the needed element doesn't exist in the
  matrix") with the kit's OSDI devices.
- Quad search windows that start just before a ck0 edge and end after their two cycles: the waiting for the edge
  ate most of the gain, which came to 3 to 5 % of a sample's simulated time.
- Longer time steps in the whole IP's transients: the start run at tt took 252, 243 and 247 s of CPU with steps
  of at most 4, 5 and 6 ps (7740, 6773 and 6524 time points), because the error control, not the step limit, sets
  most steps there.
- A core utilisation of 35 % instead of 45 % in the controller's flow, whose detailed routing takes 20 of its 26
  CPU minutes: the router still began with about 2300 violations (2136 at 45 %), and global routing took longer,
  so the run was stopped.

## Run

The single runs above: one quad sample per seed on run N's own decks with only the step changed, the cp_int and
cp_int_charge benches and the model bench with `signoff sim` at tt (schematic, divider extracted). CI run Q, on a
fresh clone of commit 1559d43 on this machine, took 134 minutes (8067 s) and 968 CPU minutes against run N's 171
and 1207: the quad samples 279 CPU minutes against 439, the cp_int bench 5.0 against 27.1 and its fault 2.9
against 21.7, the model bench 110 against 108 and its fault 79 against 102. That is still over 7200 s on this
machine. The loop bench at fast took 89 minutes, and the drift, cold and presc_window benches, whose rows follow
the specification's, started only after the last quad sample and ended at 115 minutes (`doc/ci.md`).

CI run S, on a fresh clone of commit 6118c65, took 124 minutes (7414 s) and 853 CPU minutes: 102.5 minutes in the
spec check and 20.3 in the faults, still over 7200 s. The spec check is bound by the CPU (about 750 of its CPU
minutes on eight cores), and the largest shares are the quad samples (about 270 CPU minutes by their wall time,
of which the 20 slow samples, none reaching its equilibrium, take a third), the loop bench (242, of which the
ten-cycle runs about 120) and the model bench (100, and 88 more in its fault). What is left to cut is in
`signoff/pending` (ci_time).
