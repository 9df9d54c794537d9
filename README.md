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

The figures are from CI run G: `bash .ci/run` on a fresh clone of commit 5f3c7f1 with an empty HOME, on eight
cores. Every figure is from the schematic unless it says model, extracted or routed (the quadrature divider is
extracted in every bench that holds it); a model figure comes from the edge-by-edge model fitted to runs of the
schematic netlists at that corner. The corners are tt (1.2 V, 27 °C), slow (ss, 1.14 V, 125 °C, wcs passives,
coil Q 10) and fast (ff, 1.26 V, -40 °C, bcs passives, coil Q 12). Run G ended SIGNOFF OPEN for
`signoff/qpll.toml`, with the two rows that miss listed in `signoff/pending` and all four planted faults caught,
and SIGNOFF PASS for `signoff/qpll_qdiv.toml`. It is the first run with the oscillator of the reworked sizing
(`doc/vco_sizing.md`) and the controller's flow.

| Row | Limit | tt | slow | fast | Bench | Met |
|---|---|---|---|---|---|---|
| vco_low, lowest frequency (GHz) | at most 4.68 | 4.513 | 4.509 | 4.490 | vco | yes |
| vco_high, highest frequency (GHz) | at least 4.92 | 5.325 | 5.434 | 5.200 | vco | yes |
| vco_overlap, least band overlap (MHz) | at least 5 | 51.3 | 43.3 | 57.3 | vco | yes |
| loop_pm, phase margin after trim (deg) | at least 55 | 62.43 | 64.77 | 60.22 | model (model) | yes |
| loop_bw, open-loop unity gain after trim (MHz) | 1.4 to 2.8 | 2.20 | 2.02 | 2.36 | model (model) | yes |
| jitter, 10 kHz to 75 MHz, estimate from device noise (ps) | at most 1.5 | 0.649 | 0.545 | 0.705 | model (model) | yes |
| jitter_stretch (ps) | at most 1.2 | 0.649 | 0.545 | 0.705 | model (model) | yes |
| lock_time, reset release to locked (µs) | at most 40 | 22.15 | 22.15 | 22.15 | model (model with the RTL) | yes |
| ref_spur (dBc) | at most -45 | -72.2 | -67.1 | -74.8 | spur | yes |
| quad_error, mean + 3 sigma of 20 samples (deg) | at most 3 | 5.74 | 7.18 | 4.67 | quad (extracted divider) | no |
| power, summed block benches (mW) | at most 36 at tt | 22.82 | | | power | yes |
| monitor_count, count error | at most 1 | 0 | 0 | 0 | presc | yes |
| lock_typical, phase error over the last ten cycles (ps) | at most 25 at tt | 6.06 | | | loop, settling run | yes |
| lock_corners, the same at every corner (ps) | at most 25 | 6.06 | 5.67 | 5.30 | loop, settling run | yes |
| lock_start, phase error at the first reference edge (ps) | 100 to 1000 | 134.6 | 134.7 | 134.5 | loop, settling run | yes |
| agreement, model against the settling run on the same step (%) | at most 20 | 3.54 | 1.52 | 6.23 | loop (model and schematic) | yes |
| logic_bench, failures | at most 0 | 0 | | | logic | yes |
| logic_cases, cases run | at least 5 | 27 | | | logic | yes |
| logic_reset, unknown outputs after reset | at most 0 | 0 | | | logic | yes |
| logic_setup, worst setup slack at slow and fast (ns) | at least 0 | 0.243 | | | flow (routed) | yes |
| logic_hold, worst hold slack at slow and fast (ns) | at least 0 | 0.113 | | | flow (routed) | yes |
| logic_route, routing violations | at most 0 | 0 | | | flow (routed) | yes |
| lock_count, periods without exactly 32 tank cycles | at most 0 | 0 | 0 | 0 | loop, ten-cycle runs | yes |
| lock_sign, cycles with a pump charge of the wrong sign | at most 0 | 0 | 0 | 0 | loop, ten-cycle runs | yes |
| drift_window, vint margin after a temperature sweep (mV) | at least 0 | -1333 | -559 | -1517 | drift | no |
| monitor_window, count error of one whole window | at most 1 | 0 | | | presc_window | yes |

The logic rows have no process corner: the flow times the routed controller at its own slow and fast corners
with a 5% derate, and its setup slack is 0.243 ns at slow and 3.175 ns at fast, its hold slack 0.171 ns at slow
and 0.113 ns at fast (6239 cells, `doc/qpll_ctrl_flow.md`). drift_window, monitor_window, lock_count and
lock_sign are rows of the project's own configuration (`doc/drift.md`, `doc/qpll_ctrl.md`, `doc/loop.md`). All
four planted faults were caught in run G: cint_unit_on_vfine and cp_int_double_output by loop_pm at fast (47.7
and 54.97 deg, `doc/model.md`), presc_carry_stage by monitor_count (192 counts) and carry_rising_edge by the
logic bench (28 failures). Other figures, the open parts and the earlier runs are in `doc/results.md`, and every
open row and part stands in `signoff/pending` with its reason.

## CI time

Run G took 75 minutes (4501 s), of which `signoff run` took 70: 57 minutes in the spec check and 13 in the planted
faults, with `signoff/qpll_qdiv.toml` (about 12 minutes) beside it. That is over the 45 minutes aimed at.

`qpll/ngspice.py` keeps every ngspice run it makes under `build/ngspice-runs`, keyed by ngspice's version, the
run's start-up file and name, and its deck with the project's included files put in place and, of the cells, only
the subcircuits that the run instantiates. A bench that meets a key already run copies that run's log and written
files into its own folder, and the log's last line says that it was reused and counts no CPU. So at one corner the
model, loop and drift benches fit the blocks once between them, the vco bench shares its band-centre runs with
them, and a planted fault reruns only the runs that instantiate the cell it changes. Two benches that meet one key
at once wait on a lock, and a failed run is not kept.

signoff hands every run that the rows need to one pool of eight workers in the order of the specification's rows,
then the project's own rows, and plants the faults only after the spec check has ended. The configuration cannot
reorder the locked rows, so in run G the power, loop and flow benches started about 22 minutes in, and the power
bench, the longest single run (31.5 minutes), ended the spec check a minute after the loop bench at tt. What
dominates is the CPU of the whole check (about 450 CPU minutes on eight cores): the loop bench's whole-IP runs,
the model bench's block fits and noise runs, the 60 quad samples, the power bench, which runs every block bench in
full, and the flow. The table is `benches/run_times.py` on run G's folders, printed by CI. A command bench's CPU
is its own `cpu_s` or the sum of its ngspice runs' CPU, and a deck's is its wall time (one single-threaded ngspice
run), all beside the other runs on eight cores. In run G the flow bench printed its CPU only as flow_cpu_min, so
CI's table gave it 0, and its 27.6 minutes are filled in below; it now prints cpu_s. The last two columns count the
ngspice runs that a bench simulated and those it reused.

| Bench | Runs | Wall of one run (min) | CPU, all runs (min) | ngspice runs simulated | reused |
|---|---|---|---|---|---|
| loop | 3 | 27.2 to 29.5 | 93.4 | 17 | 153 |
| model | 3 | 24.3 to 24.6 | 82.6 | 279 | 9 |
| quad | 60 | 0.9 to 3.7 | 82.0 | 60 | 0 |
| drift | 3 | 17.1 to 19.1 | 66.5 | 158 | 153 |
| vco | 3 | 13.8 to 14.1 | 50.1 | 123 | 45 |
| power | 1 | 31.5 | 31.6 | 10 | 3 |
| flow | 1 | 24.4 | 27.6 (OpenROAD on four threads) | 0 | 0 |
| presc_window | 1 | 8.6 | 8.6 | 1 | 0 |
| spur | 3 | 3.9 to 5.0 | 7.4 | 15 | 0 |
| presc | 3 | 1.1 to 1.3 | 3.6 | 3 | 0 |
| logic | 1 | 3.5 | under 0.1 (Icarus, not ngspice) | 0 | 0 |
| fault cint_unit_on_vfine (model) | 3 | 0.1 to 0.2 | 0.3 | 9 | 279 |
| fault cp_int_double_output (model) | 3 | 6.0 to 6.9 | 33.3 | 60 | 228 |
| fault presc_carry_stage (presc) | 3 | 0.7 | 2.2 | 3 | 0 |
| fault carry_rising_edge (logic) | 1 | 0.8 | under 0.1 | 0 | 0 |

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
