# qpll

qpll is the clock IP of a four-lane serial receiver on IHP SG13G2 at 1.2 V. An integer-N charge-pump PLL
multiplies a 150 MHz reference by 32 to 4.8 GHz in an LC oscillator, and a CML divide-by-two turns that into four
quadrature phases at 2.4 GHz for the samplers of all four lanes. The loop has a dual path: a proportional pump into
a resistor drives a fine varactor, and an integral pump into a large capacitor drives the main varactor. The
oscillator and its tank are sized by a genetic algorithm over kit-legal sizes from analytical device models fitted
to ngspice sweeps.

```
 ref_in -> refbuf -> ref_clk -----------------------------------------> qpll_ctrl (SystemVerilog)
                        |
                        v
 fb_clk ----------->  pfd --up/dn--> cp_prop --vfine--+ R 4k to vrest (buffered), Cp 1.73p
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
    +------------------------- div16 (TSPC) <---------+---> presc (7-bit ripple) --> monitor counter
 bias: constant-gm core, pump reference from vrest's divider over rppd, buffered vrest and vmid,
       filtered tail gate and vvar, fast start
```

Every leaf block exists in transistors with its own bench. The loop is judged on transistors at every corner by
two runs of the `loop` bench: a settling run with the loop's transistor blocks around an oscillator and dividers
fitted at that corner, and ten reference cycles of the whole IP started in lock (see `doc/loop.md`). An
edge-by-edge model of the loop, fitted at each corner to runs of the blocks, gives the phase margin, bandwidth,
jitter and lock time (`doc/model.md`), and the controller `qpll_ctrl` (`rtl/`) calibrates and watches the loop
around that model in Icarus under cocotb (`doc/qpll_ctrl.md`). The quadrature divider is drawn by a Magic script
and simulated extracted in every bench that holds it (`doc/qdiv_layout.md`). The logic's place-and-route flow is
not built yet. `signoff/pending` lists every row that is not met yet and every part that is not built,
each with its reason, and CI prints it.

## Sign-off

The project needs the `signoff` command, which judges what the project builds against the specification's rows
(`signoff/qpll.toml`, which includes the locked `signoff/qpll.limits.toml`). Its last line is the verdict. Only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is
the state of this first cut.

## Results

Every figure here is from the schematic unless it says model or extracted; a model figure comes from
the edge-by-edge model fitted to runs of the schematic netlists at that corner. The corners are tt (1.2 V,
27 °C), slow (ss, 1.14 V, 125 °C, wcs passives, coil Q 10) and fast (ff, 1.26 V, -40 °C, bcs passives, coil Q
12). The runs named below are:

- D: the CI run of `signoff run signoff/qpll.toml` on a clean clone of commit 7e3a7fc, with qpll_vcobuf resized
  and the divider extracted (run folders `build/signoff/qpll/spec/BENCH/CORNER`). It ended SIGNOFF OPEN, and signoff/qpll_qdiv.toml SIGNOFF PASS. In
  it the loop bench's ten-cycle runs at slow started from a first fallback that held every node at the
  operating point run's voltages, which started the oscillator 62 MHz above its fit
  (`doc/failures/loop-start-operating-point-slow.md`); the bench as committed now holds only qpll_qbuf's nodes.
- L2: one `signoff sim signoff/qpll.toml loop --corner slow` run of the bench as committed, on the same cells.
- C: the CI run of commit a9e3e32, before the resize and the extraction; `doc/quadrature.md` gives its
  quad_error beside D's.

| Row | Limit | tt | slow | fast | Bench, run | Met |
|---|---|---|---|---|---|---|
| vco_low, lowest frequency (GHz) | at most 4.68 | 4.521 | 4.511 | 4.501 | vco, D | yes |
| vco_high, highest frequency (GHz) | at least 4.92 | 5.287 | 5.390 | 5.169 | vco, D | yes |
| vco_overlap, least band overlap (MHz) | at least 5 | 50.1 | 45.3 | 52.0 | vco, D | yes |
| loop_pm, phase margin after trim (deg) | at least 55 | 62.80 | 63.94 | 61.62 | model, D (model) | yes |
| loop_bw, open-loop unity gain after trim (MHz) | 1.4 to 2.8 | 2.53 | 2.39 | 2.69 | model, D (model) | yes |
| jitter, 10 kHz to 75 MHz, estimate from device noise (ps) | at most 1.5 | 0.606 | 0.545 | 0.663 | model, D (model) | yes |
| jitter_stretch (ps) | at most 1.2 | 0.606 | 0.545 | 0.663 | model, D (model) | yes |
| lock_time, reset release to locked (µs) | at most 40 | 22.15 | 22.15 | 22.15 | model, D (model with the RTL) | yes |
| ref_spur (dBc) | at most -45 | -69.8 | -64.2 | -73.0 | spur, D | yes |
| quad_error, mean + 3 sigma of 20 samples (deg) | at most 3 | 5.72 | 7.13 | 4.77 | quad, D (extracted divider) | no |
| power, summed block benches (mW) | at most 36 at tt | 21.83 | | | power, D | yes |
| monitor_count, count error | at most 1 | 0 | 0 | 0 | presc, D | yes |
| lock_typical, phase error over the last ten cycles (ps) | at most 25 at tt | 2.87 | | | loop, settling run, D | yes |
| lock_corners, the same at every corner (ps) | at most 25 | 2.87 | 2.44 | 8.67 | loop, settling run, D | yes |
| lock_start, phase error at the first reference edge (ps) | 100 to 1000 | 129.8 | 129.8 | 129.7 | loop, settling run, D | yes |
| agreement, model against the settling run on the same step (%) | at most 20 | 3.02 | 1.87 | 4.96 | loop, D (model and schematic) | yes |
| logic_bench, failures | at most 0 | 0 | | | logic, D | yes |
| logic_cases, cases run | at least 5 | 15 | | | logic, D | yes |
| logic_reset, unknown outputs after reset | at most 0 | 0 | | | logic, D | yes |
| logic_setup, logic_hold, logic_route | | | | | flow | not built |
| lock_count, periods without exactly 32 tank cycles | at most 0 | 0 | 0 | 0 | loop, ten-cycle runs, D (tt, fast) and L2 (slow) | yes |
| lock_sign, cycles with a pump charge of the wrong sign | at most 0 | 1 | 0 | 2 | loop, ten-cycle runs, D (tt, fast) and L2 (slow) | no |
| drift_window, vint margin after a temperature sweep (mV) | at least 0 | -1339 | -934 | -1513 | drift, D | no |

drift_window, lock_count and lock_sign are rows of the project's own configuration. drift_window holds the
review's case of a part calibrated at one temperature extreme and warmed or cooled to the other with the codes
held (`doc/drift.md`; a trial rework of the tail and vvar lines, not in the committed cells, reached -418, -440
and -192 mV). lock_count and lock_sign hold the ten-cycle runs of the whole IP (`doc/loop.md`).

| Other figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Kp at vfine = 0.6 V in band 8 (MHz/V) | 708 | 772 | 687 | vco bench, D |
| Ki peak in band 8, Ki mean over vint 0.3 to 0.9 V in the weakest band (MHz/V) | 270, 144 | 285, 145 | 262, 141 | vco bench, D |
| Control voltage of peak Kp, of peak Ki (V) | 0.58, 0.58 | 0.57, 0.56 | 0.61, 0.62 | vco bench, D |
| Each half of vint against the largest band step, lower and upper | 0.85, 0.77 | 0.82, 0.59 | 0.79, 1.06 | vco bench, D |
| Tail VDS (V), core current (mA) | 0.41, 3.11 | 0.32, 2.89 | 0.51, 3.05 | vco bench, D |
| Lock band, vint preset (V), Kp and Ki of the fit at the lock point (MHz/V) | 6, 0.567, 694, 259 | 5, 0.707, 761, 204 | 8, 0.429, 692, 144 | loop bench, D (tt, fast) and L2 (slow) |
| Oscillator in the whole IP against the fit at the preset (MHz) | +1.90 | +3.75 | -1.11 | loop bench, ten-cycle start run, D (tt, fast) and L2 (slow) |
| Closed-loop -3 dB frequency (MHz) | 4.01 | 3.78 | 4.28 | model bench, D (model) |
| Band and trim code chosen by the controller's cold start | 6, 21 | 6, 19 | 7, 21 | model bench, D (model with the RTL) |
| Held codes at the other temperature extreme: °C, pm (deg), bw (MHz), band still reaches 4.8 GHz | 125, 72.0, 2.10, no | -40, 67.3, 2.82, no | 125, 60.0, 1.76, no | model bench, D (model) |
| Largest jitter source, share of the variance | tail line 66.8 % | div16 42.3 % | tail line 81.7 % | model bench, D (model) |
| CPU time of one 40 µs cold start of the RTL around the model (s) | 4.1 | 4.0 | 4.2 | model bench, D |
| Filter: total C on vfine at vrest (pF), pole (MHz), zero (kHz), fc before trim (MHz) | 3.28, 12.1, 528, 1.97 | 3.37, 10.5, 409, 2.41 | 3.21, 13.8, 682, 1.71 | filter bench, `signoff sim` on the committed cells |
| ibias_cp times 4 kΩ of rppd, spread from -40 to 125 °C (%) | 1.18 | 1.14 | 1.20 | bias bench, `signoff sim` on the committed cells |
| vrest buffer output impedance at 2 MHz (Ω), noise at 1 MHz (nV/√Hz) | 8.7, 3.5 | 14.6, 4.7 | 6.1, 2.9 | bias bench, `signoff sim` on the committed cells |
| Power-up settling from pd release: vrest, vvar, tail gate (µs) | 0.61, 0.81, 0.97 | 0.61, 0.96, 2.44 | 0.52, 0.68, 0.70 | bias bench, `signoff sim` on the committed cells |
| fb_tap swing (V) and duty (%) with ibias_cml at 70, 100, 150% | rail to rail, 52 | rail to rail, 53 | rail to rail, 52 | qbuf bench, `signoff sim` on the cells before the qpll_vcobuf resize |
| CPU time of the bench at one corner (s) | model 1935, loop 2861 | model 1923, loop 2803 | model 1969, loop 2956 | D (loop at slow: L2) |
| Behavioural loop, phase error over the last ten cycles, initial error (ps) | 4.08, 123.4 | | | model: `ngspice -b benches/loop_behavioural.sp` |

CI run D took about 93 minutes on eight cores: 92 minutes in `signoff run`, of which 61 in the spec check and 31
in the planted faults, with qpll_qdiv.toml's whole run (about 11 minutes) beside it, and the rest in installing,
netlisting, drawing the divider and the tests. For its last 30 minutes one `signoff sim` loop run at slow ran
beside it. That is far over the 30 minutes CI aims at, and inside its 120-minute limit. The quad bench's 60
mismatch samples fill the cores ahead of the loop bench, which starts about 36 minutes in and takes about 25, and
the two planted faults that move the model's phase margin run the model bench at every corner. Cutting the quad
bench to eight settled cycles did not shorten the run as a whole.

The oscillator sizes and the model's figures beside them are in `doc/vco_sizing.md`. Every block bench's figures
at the four crossings of the corner ranges are in `doc/crossings.md` (`make crossings`, schematic, rerun after the
repairs of the pumps, filter, bias and clock path; the misses it lists are not mended yet).

## Status

The loop locks on transistors at every corner by the two runs of the `loop` bench. The settling run ends within
2.87, 2.44 and 8.67 ps at tt, slow and fast, and the ten-cycle runs of the whole IP hold exactly 32 tank cycles in
every feedback period. The model follows the settling run on the same phase step within 3.0, 1.9 and 5.0 % of the
step. In the ten-cycle runs the pumps' charge opposes the phase error in no cycle at slow, in one cycle of twenty at
tt and in two at fast, in the last cycles of the leading run, where the integral pump's charge crosses zero at
about -11 to -13 ps of error instead of at zero (`doc/failures/loop-pump-charge.md`; runs D and L2).

The model meets its rows at every corner: 61 to 64 degrees of margin and 2.4 to 2.7 MHz of bandwidth after trim,
0.55 to 0.66 ps of jitter (an estimate from simulated sensitivities and device noise), and a cold start of the RTL
controller that locks 22.15 µs after reset release. A doubled integral pump, planted as a fault, moves the margin
only to 58.8 degrees (model bench on the patched copy before the qpll_vcobuf resize), so no row catches it; it
is listed.

The whole transistor deck also locks at typical. `make lock-full` started it in lock, then ran 0.8 µs from a
first PFD error of 125.0 ps, and the largest error over the last ten cycles was 9.9 ps (schematic, 4563 s of CPU
for the 0.8 µs, on the cells of commit 5a82025, before the repairs of the pumps, bias and clock path). The error undershoots to about
-23 ps and returns slowly through the integral path.

![Lock of the whole transistor deck at typical](doc/lock_transient.png)

![Phase noise by source at tt (model, estimate)](doc/phase_noise.png)

The quadrature error misses under mismatch at every corner (4.8 to 7.1 degrees against 3, extracted divider). The temperature drift
case fails because the oscillator falls about 250 MHz from -40 to 125 °C at held codes, through the tail current
and through the tank; the model's case with the codes held shows the same band no longer reaching 4.8 GHz. The
oscillator's free-running phase noise misses the plan at 1 MHz through the tail gate line's noise. The GA's
extended front holds one design. These are listed in `signoff/pending` with the other open rows and the parts
not built yet (the logic's flow and the datasheet).

## Layout

qpll_qdiv is the only drawn block. `layout/qpll_qdiv.tcl` places the kit's devices in Magic, latch B mirroring
latch A, and `make layout` writes `build/layout/qpll_qdiv.gds`. The cell is 34.66 by 33.51 µm (1161.5 µm²), has no
violation in the kit's KLayout DRC deck, matches its schematic in LVS and is extracted with capacitance
(`signoff run signoff/qpll_qdiv.toml`, which also judges its own row qdiv_fmax: 7.5, 6.2 and 8.3 GHz at tt, slow
and fast on the extracted divider against 5.15; extracted, in CI run D). In
`signoff/qpll.toml` the divider has its layout key, so the quad, qdiv, qbuf, vcobuf, power, model and loop benches
simulate the extracted divider. With it and the resized qpll_vcobuf, quad_error is 5.72, 7.13 and 4.77 degrees at
tt, slow and fast (run D, extracted divider), still over 3 after three recorded attempts; qpll_qbuf alone
takes 6.1 degrees at tt (`doc/quadrature.md`).

![qpll_qdiv layout](doc/qdiv_layout.png)

## Quick start

On a fresh machine with the tools and the kit under `$PDK_ROOT`, run the main job, the loop bench at typical
(the settling run and the ten-cycle runs of the whole IP), which prints its figures:

    make lock

Run the tests (this is the test command that CI calls):

    make test

Both make the venv `build/venv` from `requirements.txt` first. `make lock` ends with the exit status of
`signoff sim`, which is 1 while a row of the loop bench is missed or has no figure (today lock_sign); the figures
are printed all the same. `make lock-full` runs the whole transistor deck's
lock at typical (about 90 CPU minutes) and writes `doc/lock_transient.png`. `bash .ci/run` does what CI does: it
installs the packages, builds the netlists, runs the tests, runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`.

## Repository

| Path | Holds |
|---|---|
| `cells/` | xschem leaf schematics, one block a file, with the reason for each size beside the device |
| `spice/` | `qpll_top.spice` (the loop with coil, lane loads and estimated wire loads), the coil, the lane load and the generated oscillator sizes |
| `benches/` | ngspice decks of every block, the command benches (`vco`, `spur`, `power`, `model`, `loop`, `logic`, `drift`), the behavioural loop and the configuration of `make lock-full` |
| `qpll/` | Python: device sweeps and fits, coil model, oscillator model, genetic algorithm and Pareto front, tuning, spur, quadrature, lock-figure and monitor measurements |
| `qpll/model/` | the edge-by-edge loop model: fit file, filter network, plant, linearised loop, jitter from device noise, block runs that fit it, cold start of the RTL around it |
| `rtl/` | SystemVerilog of the controller `qpll_ctrl` (sequencer, band search, gain trim, lock detection, registers, monitor counting) |
| `tb/` | cocotb bench of the controller around the model, its reset test and the cold start of the model bench |
| `tests/` | pytest, with `tests/cases/` (the corner fits and the hand-written model case), `tests/fixtures/` and `tests/faults/` (planted faults) |
| `layout/` | the Magic script of qpll_qdiv and its two KLayout steps (EXTBlock over the loads, the picture) |
| `signoff/` | the configurations (`qpll.toml`, and `qpll_qdiv.toml` for the drawn divider alone), the locked limits copy and `pending` |
| `doc/` | design review table, oscillator sizing, loop runs, model, controller, divider layout, quadrature spacing, drift case, crossings, design failure notes |

| Make target | Does |
|---|---|
| `make netlists` | builds `build/netlists/CELL.spice` from each schematic |
| `make venv` | the venv `build/venv` from `requirements.txt` |
| `make test` | runs the tests |
| `make lock` | the loop bench at typical |
| `make lock-full` | the whole transistor deck's lock at typical, with `doc/lock_transient.png` |
| `make model` | the model bench at typical, with `doc/phase_noise.png` |
| `make fits` | the model's fit at every corner into `tests/cases/fit_CORNER.json`, for the logic bench |
| `make logic` | the logic bench (cocotb cases and the reset test in Icarus) |
| `make sweeps` | the device sweeps behind the fits in `qpll/fits/` |
| `make vco-sizes` | the GA, writing `spice/qpll_vco_sizes.spice` and `doc/vco_pareto.png` |
| `make crossings` | every block bench at the crossings of the corner ranges, writing `doc/crossings.md` |
| `make layout` | the drawn divider `build/layout/qpll_qdiv.gds` from `layout/qpll_qdiv.tcl` |
| `make layout-plot` | `doc/qdiv_layout.png` from the GDS |
| `make signoff` | `signoff run` on `signoff/qpll.toml` and `signoff/qpll_qdiv.toml` |

The Python packages are numpy, scipy, matplotlib, pillow, pytest and cocotb, all served as named. The logic
bench needs Icarus Verilog (`iverilog`, `vvp`). The behavioural loop
(`benches/loop_behavioural.sp`) runs in ngspice alone.

## Blocks

Every leaf is an xschem schematic in `cells/`, netlisted with the kit's xschemrc. Each has a bench in `benches/`
that drives it through a real source impedance with real edges and loads it with its next stage.

| Cell | Function | First cut |
|---|---|---|
| qpll_refbuf | reference buffer | two inverters, 44 ps edges at tt |
| qpll_pfd | tri-state PFD | two dynamic reset flip-flops, NAND reset with about 205 ps of reset pulse at tt, outputs sized for both pumps |
| qpll_cp_prop | proportional pump | cascoded current steering, 31 binary units of 7 µA, forced up and down for calibration |
| qpll_cp_int | integral pump | cascoded current steering, 100 µA, transmission gate to vmid while preset |
| qpll_vwin | vint window comparator | two comparators at 0.35 and 0.85 V with about 8 mV of hysteresis |
| qpll_filter | loop filter | 4 kΩ rppd to vrest, 1.73 pF MIM (3.29 pF with the fine varactor at tt) and 20 pF MIM |
| qpll_vco | LC oscillator without its coil | NMOS and PMOS cross pairs, PMOS tail (its mirror diode is in qpll_bias), AC-coupled main and fine varactors, 4-bit MIM bank; sizes from the GA |
| qpll_vcobuf | tank isolation | CML buffer |
| qpll_qdiv | quadrature divide-by-two | two symmetric CML latches in a ring |
| qpll_qbuf | quadrature buffers | CML-to-CMOS converters AC-coupled into self-biased inverter chains of one threshold, inverter drivers, fb_tap and mon_tap from the lane spines |
| qpll_div16 | feedback divider | four TSPC stages with reset |
| qpll_presc | monitor prescaler | 7-bit ripple counter, enable retimed on mon_tap |
| qpll_bias | bias | constant-gm core, pump reference as vrest's divider over a matched rppd, buffered vrest and vmid, the tail's mirror diode behind a 100 kHz RC, vvar behind a 20 kHz RC, fast start |
| qpll_coil | coil (SPICE) | double-pi model, Q from the corner's coil_q |
| qpll_laneload | lane clock input (SPICE) | an inverter input and its local wire |

qpll_qbuf has one port more than the plan's table, ibias_cml after q_n, because its converters are biased from the
CML bias line. The oscillator sizing is described in `doc/vco_sizing.md`, the loop runs in `doc/loop.md`, the
temperature drift case in `doc/drift.md`, the crossings in `doc/crossings.md` and the design review in
`doc/design_review.rst`. Each design failure met so far has a short note in `doc/failures/`.
