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
       filtered tail gate and vvar, fast start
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

The figures are from CI run F: `bash .ci/run` on a fresh clone of commit 681f8a5 with an empty HOME, on eight
cores. Every figure is from the schematic unless it says model or extracted (the quadrature divider is extracted in
every bench that holds it); a model figure comes from the edge-by-edge model fitted to runs of the schematic
netlists at that corner. The corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs passives, coil Q 10)
and fast (ff, 1.26 V, -40 °C, bcs passives, coil Q 12). Run F ended SIGNOFF OPEN for `signoff/qpll.toml`, with
every row that misses listed in `signoff/pending` and all four planted faults caught, and SIGNOFF PASS for
`signoff/qpll_qdiv.toml`. Its figures equal run E's (commit 49b3ac6) but for the logic bench's cases.

| Row | Limit | tt | slow | fast | Bench | Met |
|---|---|---|---|---|---|---|
| vco_low, lowest frequency (GHz) | at most 4.68 | 4.521 | 4.511 | 4.501 | vco | yes |
| vco_high, highest frequency (GHz) | at least 4.92 | 5.287 | 5.390 | 5.169 | vco | yes |
| vco_overlap, least band overlap (MHz) | at least 5 | 50.1 | 45.3 | 52.0 | vco | yes |
| loop_pm, phase margin after trim (deg) | at least 55 | 61.43 | 63.50 | 59.56 | model (model) | yes |
| loop_bw, open-loop unity gain after trim (MHz) | 1.4 to 2.8 | 2.23 | 2.17 | 2.39 | model (model) | yes |
| jitter, 10 kHz to 75 MHz, estimate from device noise (ps) | at most 1.5 | 0.642 | 0.562 | 0.704 | model (model) | yes |
| jitter_stretch (ps) | at most 1.2 | 0.642 | 0.562 | 0.704 | model (model) | yes |
| lock_time, reset release to locked (µs) | at most 40 | 22.15 | 22.15 | 22.15 | model (model with the RTL) | yes |
| ref_spur (dBc) | at most -45 | -69.8 | -64.2 | -73.0 | spur | yes |
| quad_error, mean + 3 sigma of 20 samples (deg) | at most 3 | 5.72 | 7.14 | 4.76 | quad (extracted divider) | no |
| power, summed block benches (mW) | at most 36 at tt | 21.85 | | | power | yes |
| monitor_count, count error | at most 1 | 0 | 0 | 0 | presc | yes |
| lock_typical, phase error over the last ten cycles (ps) | at most 25 at tt | 5.43 | | | loop, settling run | yes |
| lock_corners, the same at every corner (ps) | at most 25 | 5.43 | 1.48 | 10.91 | loop, settling run | yes |
| lock_start, phase error at the first reference edge (ps) | 100 to 1000 | 134.6 | 134.7 | 134.5 | loop, settling run | yes |
| agreement, model against the settling run on the same step (%) | at most 20 | 3.51 | 1.28 | 5.50 | loop (model and schematic) | yes |
| logic_bench, failures | at most 0 | 0 | | | logic | yes |
| logic_cases, cases run | at least 5 | 27 | | | logic | yes |
| logic_reset, unknown outputs after reset | at most 0 | 0 | | | logic | yes |
| logic_setup, logic_hold, logic_route | | | | | flow | not built |
| lock_count, periods without exactly 32 tank cycles | at most 0 | 0 | 0 | 0 | loop, ten-cycle runs | yes |
| lock_sign, cycles with a pump charge of the wrong sign | at most 0 | 0 | 0 | 1 | loop, ten-cycle runs | no |
| drift_window, vint margin after a temperature sweep (mV) | at least 0 | -1339 | -934 | -1513 | drift | no |

drift_window, lock_count and lock_sign are rows of the project's own configuration (`doc/drift.md`,
`doc/loop.md`). All four planted faults were caught in run F: cint_unit_on_vfine and cp_int_double_output by
loop_pm at fast (47.0 and 54.8 deg, `doc/model.md`), presc_carry_stage by monitor_count and carry_rising_edge by
the logic bench. Other figures, the open parts and the earlier runs are in `doc/results.md`, and every
open row and part stands in `signoff/pending` with its reason.

## CI time

Run F took 74 minutes (4434 s), of which `signoff run` took 72: 58 minutes in the spec check and 14 in the planted
faults, with `signoff/qpll_qdiv.toml` (about 10 minutes) beside it. Run E, before the runs were kept by their
decks, took 93. That is still over the 45 minutes aimed at.

`qpll/ngspice.py` keeps every ngspice run it makes under `build/ngspice-runs`, keyed by ngspice's version, the
run's start-up file and name, and its deck with the project's included files put in place and, of the cells, only
the subcircuits that the run instantiates. A bench that meets a key already run copies that run's log and written
files into its own folder, and the log's last line says that it was reused and counts no CPU. So at one corner the
model, loop and drift benches fit the blocks once between them, the vco bench shares its band-centre runs with
them, and a planted fault reruns only the runs that instantiate the cell it changes. Two benches that meet one key
at once wait on a lock, and a failed run is not kept.

signoff hands every run that the rows need to one pool of eight workers in the order of the specification's rows
(vco, model, spur, the 60 quad samples, power, presc, loop, logic, then the project's drift row), and plants the
faults only after the spec check has ended. The configuration cannot reorder the locked rows, so the loop bench,
the longest, starts 24 minutes in, behind the quad samples, and its run at slow (34 minutes) ends the spec check.
What still dominates is that bench's whole-IP runs (settling run, restart and the two ten-cycle runs, about 37 to 43
CPU minutes a corner), the model bench's block fits and noise runs (about 24 CPU minutes a corner), the power bench,
which runs every block bench in full at two at a time (29 minutes), and the fault cp_int_double_output, whose model
benches rerun the pump fit and the pumps' noise at every corner two at a time. The table is `benches/run_times.py`
on run F's folders, printed by CI; a command bench's CPU is its own `cpu_s` or the sum of its ngspice runs' CPU, a
deck's is its wall time (one single-threaded ngspice run), all beside the other runs on eight cores, and the last
two columns count the ngspice runs that a bench simulated and those it reused.

| Bench | Runs | Wall of one run (min) | CPU, all runs (min) | ngspice runs simulated | reused |
|---|---|---|---|---|---|
| loop | 3 | 27.7 to 34.4 | 118.7 | 18 | 153 |
| model | 3 | 21.3 to 21.6 | 73.5 | 280 | 8 |
| drift | 3 | 17.3 to 17.6 | 69.3 | 158 | 153 |
| quad | 60 | 0.9 to 3.4 | 76.3 | 60 | 0 |
| vco | 3 | 11.9 to 12.1 | 42.2 | 120 | 48 |
| power | 1 | 29.3 | 35.6 | 10 | 3 |
| spur | 3 | 3.8 to 4.2 | 6.5 | 15 | 0 |
| presc | 3 | 1.0 to 1.2 | 3.4 | 3 | 0 |
| logic | 1 | 3.4 | under 0.1 (Icarus, not ngspice) | 0 | 0 |
| fault cint_unit_on_vfine (model) | 3 | 0.1 to 0.2 | 0.3 | 9 | 279 |
| fault cp_int_double_output (model) | 3 | 6.8 to 6.9 | 35.5 | 60 | 228 |
| fault presc_carry_stage (presc) | 3 | 0.8 to 0.9 | 2.6 | 3 | 0 |
| fault carry_rising_edge (logic) | 1 | 0.9 | under 0.1 | 0 | 0 |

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
