# qpll

qpll is the clock IP of a four-lane serial receiver on IHP SG13G2 at 1.2 V. An integer-N charge-pump PLL
multiplies a 150 MHz reference by 32 to 4.8 GHz in an LC oscillator, and a CML divide-by-two turns that into four
quadrature phases at 2.4 GHz for the samplers of all four lanes. The loop has a dual path: a proportional pump into
a resistor drives a fine varactor, and an integral pump into a large capacitor drives the main varactor. A small
controller calibrates the band and the proportional current at start-up from a frequency monitor and watches the
lock afterwards. The oscillator and its tank are sized by a genetic algorithm over kit-legal sizes from analytical
device models fitted to ngspice sweeps.

```
 ref_in -> refbuf -> ref_clk -----------------------------------------> qpll_ctrl (SystemVerilog)
                        |
                        v
 fb_clk ----------->  pfd --up/dn--> cp_prop --vfine--+ R 4k to vrest (buffered), Cp 1.97p
    ^                     \--up/dn--> cp_int  --vint---+ C 20p, window comparator vwin
    |                                                  v
    |                         coil (double pi) == vco (4-bit bank, AC-coupled varactors, PMOS tail)
    |                                                  |  4.8 GHz
    |                                               vcobuf
    |                                                  |
    |                                            qdiv (CML /2)
    |                                                  |  I, Q, Ib, Qb at 2.4 GHz
    |                                               qbuf --> four lanes (ck0 ck90 ck180 ck270)
    |                                                  |
    +------- div16 (TSPC, refbuf's driver) <-----------+---> presc (7-bit ripple) --> monitor counter
 bias: constant-gm core, pump reference from vrest's divider over rppd, buffered vrest and vmid,
       tail current from the pump reference behind a 50 kHz filter, filtered vvar, fast start
```

Every leaf block is in transistors with its own bench (`cells/`, `benches/`). The loop is judged on transistors at
every corner by the `loop` bench's two runs, a settling run around a fitted oscillator and ten reference cycles of
the whole IP started in lock (`doc/loop.md`). An edge-by-edge model fitted at each corner gives the margin,
bandwidth, jitter and lock time (`doc/model.md`), and the controller `qpll_ctrl` calibrates and watches the loop
around that model (`doc/qpll_ctrl.md`). The quadrature divider is drawn and simulated extracted
(`doc/qdiv_layout.md`). The controller checks the monitor's count in a self-test after each lock. The datasheet
(`doc/datasheet.md`) gives the pins, registers, start-up and every row at every corner. The controller goes
through the kit's stock OpenROAD flow at 150 MHz, routed and timed at the slow and fast corners (`doc/qpll_ctrl_flow.md`).

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the specification's rows
(`signoff/qpll.toml`, which includes the locked `signoff/qpll.limits.toml`, and `signoff/qpll_qdiv.toml` for the
drawn divider). Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is listed in `signoff/pending`, which is where the IP stands today; CI prints that list.

## Results

The figures are from CI run I: `bash .ci/run` on a fresh clone of commit ebf1e72 with an empty HOME, on eight
cores. Every figure is from the schematic unless it says model, extracted or routed (the quadrature divider is
extracted in every bench that holds it); a model figure comes from the edge-by-edge model fitted to runs of the
schematic netlists at that corner. The corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs passives,
coil Q 10) and fast (ff, 1.26 V, -40 °C, bcs passives, coil Q 12). Run I ended SIGNOFF OPEN for
`signoff/qpll.toml`, with the two rows that miss listed in `signoff/pending` and all four planted faults caught,
and SIGNOFF PASS for `signoff/qpll_qdiv.toml`. It is the first run on the rebuilt ibias_cml line of qpll_bias,
with which qpll_vcobuf, qpll_qdiv and a quad run without mismatch meet their criteria at the four crossings of the
corner ranges (`doc/crossings.md`, `doc/quadrature.md`). CI run J, on commit 7c2b888, which changes only how the
loop bench retries a whole-IP run that found no operating point, gave every row and fault figure of run I
again, digit for digit, and the same verdicts; the CI time below is run J's.

| Row | Limit | tt | slow | fast | Bench | Met |
|---|---|---|---|---|---|---|
| vco_low, lowest frequency (GHz) | at most 4.68 | 4.506 | 4.504 | 4.481 | vco | yes |
| vco_high, highest frequency (GHz) | at least 4.92 | 5.315 | 5.426 | 5.188 | vco | yes |
| vco_overlap, least band overlap (MHz) | at least 5 | 51.2 | 43.1 | 57.3 | vco | yes |
| loop_pm, phase margin after trim (deg) | at least 55 | 62.06 | 64.29 | 59.73 | model (model) | yes |
| loop_bw, open-loop unity gain after trim (MHz) | 1.4 to 2.8 | 2.19 | 2.05 | 2.35 | model (model) | yes |
| jitter, 10 kHz to 75 MHz, estimate from device noise (ps) | at most 1.5 | 0.672 | 0.549 | 0.725 | model (model) | yes |
| jitter_stretch (ps) | at most 1.2 | 0.672 | 0.549 | 0.725 | model (model) | yes |
| lock_time, reset release to locked (µs) | at most 40 | 22.15 | 22.15 | 22.15 | model (model with the RTL) | yes |
| ref_spur (dBc) | at most -45 | -72.3 | -67.1 | -74.8 | spur | yes |
| quad_error, mean + 3 sigma of 20 samples (deg) | at most 3 | 6.90 | 9.47 | 4.56 | quad (extracted divider) | no |
| power, short runs of each block summed (mW) | at most 36 at tt | 24.13 | | | power | yes |
| monitor_count, count error | at most 1 | 0 | 0 | 0 | presc | yes |
| lock_typical, phase error over the last ten cycles (ps) | at most 25 at tt | 5.36 | | | loop, settling run | yes |
| lock_corners, the same at every corner (ps) | at most 25 | 5.36 | 3.92 | 9.50 | loop, settling run | yes |
| lock_start, phase error at the first reference edge (ps) | 100 to 1000 | 134.6 | 134.7 | 134.5 | loop, settling run | yes |
| agreement, model against the settling run on the same step (%) | at most 20 | 3.62 | 1.49 | 5.96 | loop (model and schematic) | yes |
| logic_bench, failures | at most 0 | 0 | | | logic | yes |
| logic_cases, cases run | at least 5 | 27 | | | logic | yes |
| logic_reset, unknown outputs after reset | at most 0 | 0 | | | logic | yes |
| logic_setup, worst setup slack at slow and fast (ns) | at least 0 | 0.243 | | | flow (routed) | yes |
| logic_hold, worst hold slack at slow and fast (ns) | at least 0 | 0.113 | | | flow (routed) | yes |
| logic_route, routing violations | at most 0 | 0 | | | flow (routed) | yes |
| lock_count, periods without exactly 32 tank cycles | at most 0 | 0 | 0 | 0 | loop, ten-cycle runs | yes |
| lock_sign, cycles with a pump charge of the wrong sign | at most 0 | 0 | 0 | 0 | loop, ten-cycle runs | yes |
| drift_window, vint margin after a temperature sweep (mV) | at least 0 | -1098 | -619 | -1331 | drift | no |
| monitor_window, count error of one whole window | at most 1 | 0 | | | presc_window | yes |

The logic rows have no process corner: the flow times the routed controller at its own slow and fast corners
with a 5% derate, and its setup slack is 0.243 ns at slow and 3.175 ns at fast, its hold slack 0.171 ns at slow
and 0.113 ns at fast (`doc/qpll_ctrl_flow.md`). drift_window, monitor_window, lock_count and lock_sign are rows
of the project's own configuration (`doc/drift.md`, `doc/qpll_ctrl.md`, `doc/loop.md`). The whole IP's static
phase offset in the ten-cycle runs is -0.39, -2.92 and -2.87 ps at tt, slow and fast. Other figures, the open
parts and the earlier runs are in `doc/results.md`, and every open row and part stands in `signoff/pending` with
its reason.

All four planted faults were caught in run I:

| Fault | Row | tt | slow | fast |
|---|---|---|---|---|
| cp_int_double_output, the integral pump's output stack doubled | loop_pm (deg), at least 55 | 51.97 | 55.89 | 49.04 |
| the same fault's integral current, up and down (µA) | | 206, 202 | 177, 174 | 229, 232 |
| cint_unit_on_vfine, one unit of the integral capacitor on vfine | loop_pm (deg), at least 55 | 48.37 | 49.53 | 47.20 |
| presc_carry_stage | monitor_count (counts), at most 1 | 192 | 192 | 192 |
| carry_rising_edge | logic_bench (failures), at most 0 | 28 | | |

Without the faults loop_pm is 62.06, 64.29 and 59.73° and the integral pump gives 106 and 104 µA at tt. The pump
fault's patch gives in its first lines what its fit measured in the CI run of commit b887dca; run I's fit reads
within 8 µA of those figures.

## CI time

Run J took 79 minutes (4742 s). `signoff run` took 75 of them: 59 minutes in the spec check and 16 in the
planted faults, which start after it, with `signoff/qpll_qdiv.toml` beside them. The rest went to the venv, the
netlists, the divider's layout and the tests (about 4 minutes). The whole of signoff used about 566 CPU minutes,
453 in the spec check and 112 in the faults. That is over the 45 minutes and the 240 CPU minutes aimed at. The
longest path was the loop bench at slow, 59.4 minutes. What dominates is the loop bench's whole-IP runs (two
ten-cycle runs of 98 ns, a start and a restart of 30 ns, and the settling run, 35 to 39 CPU minutes a corner),
the 60 quad samples, the model bench, which each model-row fault runs again at every corner, the flow and the
drift bench, which fits the loop model twice for its held-codes case.

At slow the whole IP finds no operating point from the loop bench's first settings, and each whole-IP run used
to fail once before its fallback: in run I (82 minutes, 556 CPU minutes) the loop bench at slow took 67.9 CPU
minutes by its own count but 46.2 in its logs; the 21.7 between went to failed attempts whose logs the retries
overwrote. It now keeps each failed log and starts the later runs with the fallback that the first one needed, and took 56.8 CPU minutes at slow, all of
them in its 44 logs. Every bench took more CPU than in run H (60 minutes, 452 CPU minutes), the flow too, whose
logic and flow did not change (31.9 against 26.9 CPU minutes), so part of the rise is the machine: the model
bench at tt on the same cells took 16.3 CPU minutes with `signoff sim` beside a load of about eight, and 19.5 in
run J beside a load of 10 to 30.

The table is `benches/run_times.py` on run J's folders, as CI prints it. A command bench's CPU is its own
`cpu_s` or the sum of its ngspice runs' CPU, and a deck's is its wall time (one single-threaded ngspice run), all
beside the other runs on eight cores.

| Bench | tt CPU (min) | slow CPU (min) | fast CPU (min) | Wall of one run (min) |
|---|---|---|---|---|
| loop | 48.9 | 56.8 | 51.0 | 48.5 to 59.4 |
| quad, 20 samples a corner | 34.0 | 31.5 | 27.9 | 1.1 to 2.2 a sample |
| flow (OpenROAD on four threads) | 31.9 | | | 35.0 |
| drift | 21.6 | 21.4 | 21.7 | 13.9 to 14.5 |
| model | 19.5 | 18.6 | 20.4 | 18.9 to 20.6 |
| vco | 9.2 | 7.9 | 8.6 | 4.9 to 8.0 |
| presc_window | 11.0 | | | 11.0 |
| power | 2.8 | | | 9.2 |
| presc | 1.3 | 1.5 | 1.7 | 1.3 to 1.7 |
| spur | 1.4 | 1.4 | 1.4 | 1.4 |
| logic (Icarus, not ngspice) | under 0.1 | | | 5.4 |
| fault cp_int_double_output (model) | 19.4 | 18.2 | 15.6 | 4.9 to 11.3 |
| fault cint_unit_on_vfine (model) | 19.3 | 18.1 | 15.5 | 5.0 to 11.3 |
| fault presc_carry_stage (presc) | 1.9 | 1.9 | 2.3 | 1.9 to 2.3 |
| fault carry_rising_edge (logic) | under 0.1 | | | 2.7 |

## Quick start

On a machine with the tools and the kit under `$PDK_ROOT`, run the main job, the loop bench at typical (the
settling run and the ten-cycle runs of the whole IP), which prints its figures:

    make lock

Run the tests (this is the test command that CI calls):

    make test

Both make the venv `build/venv` from `requirements.txt` first. `make lock` ends with the exit status of
`signoff sim`, which is 1 while a row of the loop bench misses at that corner. `bash .ci/run` does what CI does: it
installs the packages, builds the netlists and the divider's layout, runs the tests, runs `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending` and the table of bench times. The other make targets,
the repository's layout and every block's first cut are in `doc/results.md`.
