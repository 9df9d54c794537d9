# qpll

qpll is the clock IP of a four-lane serial receiver on IHP SG13G2 at 1.2 V. An integer-N charge-pump PLL
multiplies a 150 MHz reference by 32 to 4.8 GHz in an LC oscillator, and a CML divide-by-two turns that into four
quadrature phases at 2.4 GHz for the samplers of all four lanes. Three continuous loops at the spine ends hold the
phases' spacing against mismatch through a delay control in each phase's buffer. The PLL has a dual path: a
proportional pump into a resistor drives a fine varactor, and an integral pump into a large capacitor drives the
main varactor. A small controller calibrates the band and the proportional current at start-up from a frequency
monitor and watches the lock afterwards. The oscillator and its tank are sized by a genetic algorithm over
kit-legal sizes from analytical device models fitted to ngspice sweeps.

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
    |                                               qbuf --> four spines, four lanes each (ck0 ck90 ck180 ck270)
    |                                                  |  ^ dly90 dly180 dly270         |
    |                                                  |  +------ qloop <---------------+  (spacing loops)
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

The figures are from CI run W: `bash .ci/run` on a fresh clone of commit 13462d1 with an empty HOME, on eight
cores. Every figure is from the schematic unless it says model, extracted or routed (the quadrature divider is
extracted in every bench that holds it); a model figure comes from the edge-by-edge model fitted to runs of the
schematic netlists at that corner. The corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs passives,
coil Q 10) and fast (ff, 1.26 V, -40 °C, bcs passives, coil Q 12). Three spacing loops at the spine ends hold the
quadrature (`doc/quadrature.md`, `doc/qloop.md`). With each quad sample at its loops' equilibrium the spacing error
is 1.44° at tt and 1.14° at fast over 20 samples each, against 6.54° and 4.63° with the loops open, but the row is
not measured, because at slow none of the 20 samples reached its equilibrium in the search's six steps. Run W
ended SIGNOFF OPEN for `signoff/qpll.toml`, with quad_error and drift_window open in `signoff/pending` and every
other row met, and all four planted faults caught, and SIGNOFF PASS for `signoff/qpll_qdiv.toml`. It took 3194 s
of the 7200 s that CI is given (see CI below).

| Row | Limit | tt | slow | fast | Bench | Met |
|---|---|---|---|---|---|---|
| vco_low, lowest frequency (GHz) | at most 4.68 | 4.509 | 4.513 | 4.420 | vco | yes |
| vco_high, highest frequency (GHz) | at least 4.92 | 5.320 | 5.474 | 5.084 | vco | yes |
| vco_overlap, least band overlap (MHz) | at least 5 | 51.5 | 44.0 | 54.0 | vco | yes |
| loop_pm, phase margin after trim (deg) | at least 55 | 62.03 | 63.00 | 60.54 | model (model) | yes |
| loop_pm_typical, the same at tt alone, the capacitor fault's row (deg) | at least 55 | 62.03 | | | model (model) | yes |
| loop_bw, open-loop unity gain after trim (MHz) | 1.4 to 2.8 | 2.19 | 2.09 | 2.26 | model (model) | yes |
| jitter, 10 kHz to 75 MHz, estimate from device noise (ps) | at most 1.5 | 0.378 | 0.502 | 0.378 | model (model) | yes |
| jitter_stretch (ps) | at most 1.2 | 0.378 | 0.502 | 0.378 | model (model) | yes |
| lock_time, reset release to locked, rst_n low 20 µs after the supply ramp (µs) | at most 40 | 22.15 | 22.15 | 22.15 | model (model with the RTL) | yes |
| ref_spur (dBc) | at most -45 | -72.2 | -66.1 | -76.2 | spur | yes |
| quad_error, mean + 3 sigma of 20 samples at the loops' equilibrium (deg) | at most 3 | 1.44 | not measured (no sample reached its equilibrium) | 1.14 | quad (extracted divider) | no |
| power, short runs of each block summed (mW) | at most 36 at tt | 25.77 | | | power | yes |
| monitor_count, count error | at most 1 | 0 | 0 | 0 | presc | yes |
| lock_typical, phase error over the last ten cycles (ps) | at most 25 at tt | 5.58 | | | loop, settling run | yes |
| lock_corners, the same at every corner (ps) | at most 25 | 5.58 | 7.39 | 8.93 | loop, settling run | yes |
| lock_start, phase error at the first reference edge (ps) | 100 to 1000 | 134.6 | 134.7 | 134.5 | loop, settling run | yes |
| agreement, model against the settling run on the same step (%) | at most 20 | 3.22 | 2.04 | 5.72 | loop (model and schematic) | yes |
| logic_bench, failures | at most 0 | 0 | | | logic | yes |
| logic_cases, cases run | at least 5 | 27 | | | logic | yes |
| logic_reset, unknown outputs after reset | at most 0 | 0 | | | logic | yes |
| logic_setup, worst setup slack at slow and fast (ns) | at least 0 | 0.243 | | | flow (routed) | yes |
| logic_hold, worst hold slack at slow and fast (ns) | at least 0 | 0.113 | | | flow (routed) | yes |
| logic_route, routing violations | at most 0 | 0 | | | flow (routed) | yes |
| lock_count, periods without exactly 32 tank cycles | at most 0 | 0 | 0 | 0 | loop, ten-cycle runs | yes |
| lock_sign, cycles with a pump charge of the wrong sign | at most 0 | 0 | 0 | 0 | loop, ten-cycle runs | yes |
| drift_window, vint margin after a temperature sweep (mV) | at least 0 | -412 | -481 | -279 | drift | no |
| monitor_window, count error of one whole window | at most 1 | 0 | | | presc_window | yes |
| cp_int_up, integral pump's up current (µA) | 60 to 140 | 99.3 | 100.4 | 100.5 | cp_int | yes |
| cp_int_down, integral pump's down current (µA) | 60 to 140 | 99.2 | 101.0 | 99.5 | cp_int | yes |
| cold_lock, reset release to locked at slow and -40 °C, rst_n low 20 µs after the supply ramp (µs) | at most 40 | | 22.15 at -40 °C | | cold (model with the RTL) | yes |
| cold_cal_error, cal_error raised at slow and -40 °C | at most 0 | | 0 at -40 °C | | cold (model with the RTL) | yes |

The logic rows have no process corner: the flow times the routed controller at its own slow and fast corners
with a 5% derate, and its setup slack is 0.243 ns at slow and 3.175 ns at fast, its hold slack 0.171 ns at slow
and 0.113 ns at fast (`doc/qpll_ctrl_flow.md`). drift_window, monitor_window, lock_count and lock_sign are rows
of the project's own configuration (`doc/drift.md`, `doc/qpll_ctrl.md`, `doc/loop.md`), and so are cold_lock and
cold_cal_error, the controller's cold start around the model fitted at ss, 1.14 V and -40 °C, where the bias comes
up last (`doc/model.md`). The whole IP's static phase offset in the ten-cycle runs is -0.62, -6.75 and -1.96 ps at
tt, slow and fast. Other figures, the open
parts and the earlier runs are in `doc/results.md`, and every open row and part stands in `signoff/pending` with
its reason.

## CI

Each clean-clone CI run below is `/usr/bin/time` over the whole `.ci/run` on a fresh clone with an empty HOME,
eight cores; the CPU total is user plus system time.

| Run | Commit | Wall | CPU (min) | Verdict of `signoff/qpll.toml` |
|---|---|---|---|---|
| W | 13462d1 | 53 min (3194 s) | 408 | OPEN, every open item in `signoff/pending` |
| V | dce4a2e | 74 min (4425 s) | 556 | OPEN |
| U | b86d701 | 82 min (4911 s) | 576 | OPEN |
| S | 6118c65 | 124 min (7414 s) | 853 | OPEN, over the 7200 s that CI is given |

Run W fits in the 7200 s that CI is given, but not in the specification's aim of 30 minutes and 240 CPU minutes
(pending ci_time). Each bench used 1.3 to 1.6 times less CPU than in run V (the loop, model, vco and quad
benches 1.3 to 1.4), with no change to them but the bias settling time of the model and cold benches; the
machine's model is not recorded for either run. Run S's host ran the same benches 1.3 to 1.6 times slower than
run V's. In run W the spec check took 50.1 minutes, bound by the CPU, and the planted faults 2.7, with the tests
and `signoff/qpll_qdiv.toml` beside the spec check. The longest bench is the loop bench, 47 to
50 minutes of wall at each corner and 133 CPU minutes over the three, of which its ten-cycle runs of the whole IP
take about two thirds.

| Bench (run W) | CPU over its corners (min) |
|---|---|
| quad, 20 samples at each corner (wall of each single-threaded sample; the load read 48, 19 and 6 at 10, 30 and 50 minutes) | 253.4 |
| loop | 133.2 |
| model | 48.3 |
| flow | 29.5 |
| vco | 25.5 |
| cold | 7.1 |
| drift | 6.1 |
| presc_window | 5.1 |
| presc | 4.6 |
| spur | 3.5 |
| power | 2.9 |
| cp_int | 2.0 |
| logic | under 0.1 |
| planted faults (four) | 17.5 |
| signoff in all, decks counted by their wall time | 538.5 |
| the whole `.ci/run` by `/usr/bin/time` (the specification aims the whole of signoff at 240) | 408 |

The planted faults, the bench table by corner and the earlier runs are in `doc/ci.md`.

## Quick start

On a machine with the tools and the kit under `$PDK_ROOT`, run the main job, the loop bench at typical (the
settling run and the ten-cycle runs of the whole IP), which prints its figures:

    make lock

Run the tests (this is the test command that CI calls):

    make test

Both make the venv `build/venv` from `requirements.txt` first. `make lock` ends with the exit status of
`signoff sim`, which is 1 while a row of the loop bench misses at that corner. `bash .ci/run` does what CI does: it
installs the packages, builds the netlists and the divider's layout, runs the tests beside `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending` and the table of bench times. The other make targets,
the repository's layout and every block's first cut are in `doc/results.md`.
