# Results and status

This page holds the figures behind the README's results table that no row judges, the state of each open part,
the layout summary, the repository and make targets, and the blocks' first cut. Each figure names its run and
whether it comes from the model, the schematic or the extracted divider.

## Other figures

Run G is CI run G of the README (fresh clone of commit 5f3c7f1, schematic unless marked), the first with the
oscillator of the reworked sizing; run D is the earlier CI run described below.

| Other figure | tt | slow | fast | Run |
|---|---|---|---|---|
| Kp at vfine = 0.6 V in band 8 (MHz/V) | 607 | 636 | 605 | vco bench, G |
| Ki peak in band 8, Ki mean over vint 0.3 to 0.9 V in the weakest band (MHz/V) | 256, 149 | 265, 144 | 256, 151 | vco bench, G |
| Control voltage of peak Kp, of peak Ki (V) | 0.57, 0.57 | 0.55, 0.55 | 0.61, 0.60 | vco bench, G |
| Each half of vint against the largest band step, lower and upper | 0.87, 0.70 | 0.79, 0.51 | 0.88, 1.00 | vco bench, G |
| Tail VDS (V), core current (mA) | 0.40, 3.88 | 0.32, 3.64 | 0.50, 3.86 | vco bench, G |
| Lock band, vint preset (V), Kp and Ki of the fit at the lock point (MHz/V) | 6, 0.533, 590, 243 | 5, 0.656, 620, 220 | 7, 0.564, 605, 254 | loop bench, G |
| Oscillator in the whole IP against the fit at the preset (MHz) | +1.86 | +2.90 | +0.91 | loop bench, ten-cycle start run, G |
| Closed-loop -3 dB frequency (MHz) | 3.42 | 3.10 | 3.70 | model bench, G (model) |
| Band and trim code chosen by the controller's cold start | 6, 21 | 5, 20 | 7, 20 | model bench, G (model with the RTL) |
| Held codes at the other temperature extreme: °C, pm (deg), bw (MHz), band still reaches 4.8 GHz | 125, 72.4, 1.85, no | -40, 67.4, 2.47, no | 125, 58.4, 1.58, no | drift bench, G (model) |
| Largest jitter source, share of the variance | tail line 71.8 % | div16 39.7 % | tail line 83.3 % | model bench, G (model) |
| CPU time of one 40 µs cold start of the RTL around the model (s) | 4.5 | 4.4 | 4.1 | model bench, G |
| Filter: total C on vfine at vrest (pF), pole (MHz), zero (kHz), fc before trim (MHz) | 3.29, 12.0, 577, 1.69 | | | filter testbench in the power bench, G |
| ibias_cp times 4 kΩ of rppd, spread from -40 to 125 °C (%) | 1.18 | 1.14 | 1.20 | bias bench, `signoff sim` on the committed cells |
| vrest buffer output impedance at 2 MHz (Ω), noise at 1 MHz (nV/√Hz) | 8.7, 3.5 | 14.6, 4.7 | 6.1, 2.9 | bias bench, `signoff sim` on the committed cells |
| Power-up settling from pd release, pd released 20 µs after a 1 µs supply ramp (the least rst_n low time) and fast_start driven as qpll_ctrl drives it: vrest, vvar, tail gate (µs) | 0.69, 0.75, 0.42 | 0.79, 0.82, 0.56 | 0.55, 0.62, 1.16 | bias bench, `signoff sim` on the committed cells (at slow_cold 0.92, 0.92 and 1.45 µs; with pd released 0.1 µs after the ramp 1.01, 4.11 and 21.10 µs there, and within 1.18 µs at the three corners) |
| ibias_vco (µA), tail gate line noise at 1 MHz (nV/√Hz) | 50.6, 1.96 | 42.4, 1.95 | 60.5, 2.02 | bias bench, `signoff sim` on the cells of commit a1dd303 (7.23, 4.75 and 7.47 nV/√Hz with the tail on the core) |
| fb_tap swing (V) and duty (%) with ibias_cml at 70, 100, 150% | rail to rail, 52 | rail to rail, 53 | rail to rail, 52 | qbuf bench, `signoff sim` on the cells before the qpll_vcobuf resize |
| CPU time of the bench at one corner (s) | model 1646, loop 1933 | model 1629, loop 1857 | model 1684, loop 1818 | G |
| Behavioural loop, phase error over the last ten cycles, initial error (ps) | 4.08, 123.4 | | | model: `ngspice -b benches/loop_behavioural.sp` |


The oscillator sizes and the model's figures beside them are in `doc/vco_sizing.md`. Every block bench's figures
at the four crossings of the corner ranges are in `doc/crossings.md` (`make crossings`, schematic, rerun after the
repairs of the pumps, filter, bias and clock path; the misses it lists are not mended yet).

## CI run G

Run G took 75 minutes (4501 s), of which `signoff run` took 70: 57 minutes in the spec check and 13 in the planted
faults, with `signoff/qpll_qdiv.toml` (about 12 minutes) beside it. It still had the run store, which kept every
ngspice run under `build/ngspice-runs` and copied it into any bench, corner or fault run that met the same deck,
so its benches shared results. The store was removed afterwards (`doc/failures/ci-run-store.md`). The last two
columns count the ngspice runs that a bench simulated and those it took from the store.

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

## CI run D

CI run D took about 93 minutes on eight cores: 92 minutes in `signoff run`, of which 61 in the spec check and 31
in the planted faults, with qpll_qdiv.toml's whole run (about 11 minutes) beside it, and the rest in installing,
netlisting, drawing the divider and the tests. For its last 30 minutes one `signoff sim` loop run at slow ran
beside it. That is far over the 30 minutes CI aims at, and inside its 120-minute limit. The quad bench's 60
mismatch samples fill the cores ahead of the loop bench, which starts about 36 minutes in and takes about 25, and
the two planted faults that move the model's phase margin run the model bench at every corner. Cutting the quad
bench to eight settled cycles did not shorten the run as a whole.


## Status

The loop locks on transistors at every corner by the two runs of the `loop` bench (run G). The settling run ends
within 6.06, 5.67 and 5.30 ps at tt, slow and fast, and the ten-cycle runs of the whole IP hold exactly 32 tank
cycles in every feedback period, with no cycle in which a pump's charge opposes the phase error. The model
follows the settling run on the same phase step within 3.5, 1.5 and 6.2 % of the step, and meets its rows at
every corner: 60 to 65 degrees of margin and 2.0 to 2.4 MHz of bandwidth after trim, 0.55 to 0.70 ps of jitter (an
estimate from simulated sensitivities and device noise), and a cold start of the RTL controller that locks
22.15 µs after reset release, with rst_n released 20 µs after the supply ramp. The controller is routed by the OpenROAD flow with positive slack at slow and fast.

The whole transistor deck also locks at typical. `make lock-full` started it in lock, then ran 0.8 µs from a
first PFD error of 125.0 ps, and the largest error over the last ten cycles was 9.9 ps (schematic, 4563 s of CPU
for the 0.8 µs, on the cells of commit 5a82025, before the repairs of the pumps, bias and clock path and before
the oscillator was resized). The error undershoots to about -23 ps and returns slowly through the integral path.

![Lock of the whole transistor deck at typical](lock_transient.png)

![Phase noise by source at tt (model, estimate)](phase_noise.png)

The quadrature error misses under mismatch at every corner (4.7 to 7.2 degrees against 3, extracted divider).
The temperature drift case fails because the oscillator falls by far more than the main varactor reaches from -40
to 125 °C at held codes, through the tail current and through the tank; the drift bench's case with the codes
held shows the same band no longer reaching 4.8 GHz. The oscillator's free-running phase noise misses the plan at
1 MHz through the tail gate line's noise. The GA's extended front holds 423 near-optimal designs, but runs from
three other seeds do not reach the pick (`doc/vco_seeds.md`). These are listed in `signoff/pending` with the
other open rows.

## Layout

qpll_qdiv is the only drawn block. `layout/qpll_qdiv.tcl` places the kit's devices in Magic, latch B mirroring
latch A, and `make layout` writes `build/layout/qpll_qdiv.gds`. The cell is 34.66 by 33.51 µm (1161.5 µm²), has no
violation in the kit's KLayout DRC deck, matches its schematic in LVS and is extracted with capacitance
(`signoff run signoff/qpll_qdiv.toml`, which also judges its own row qdiv_fmax). In
`signoff/qpll.toml` the divider has its layout key, so the quad, qdiv, qbuf, vcobuf, power, model and loop benches
simulate the extracted divider. With it and the resized qpll_vcobuf, quad_error is 5.72, 7.13 and 4.77 degrees at
tt, slow and fast (run D, extracted divider), still over 3 after three recorded attempts; qpll_qbuf alone
takes 6.1 degrees at tt (`doc/quadrature.md`).

![qpll_qdiv layout](qdiv_layout.png)

The row qdiv_fmax asks for at least 5.15 GHz at every corner, and it judges every fmax that the bench prints.
The bench drives the ibias_cml line at its nominal 204.8 µA and at both ends of its range over the crossings,
and steps the clock from 4 GHz in 400 MHz steps to the first failure, then halves the step twice above the last
pass, so each figure is good to 100 MHz. A failing window narrower than 400 MHz below the first failing step can
go unseen. The same tt clock from qpll_vcobuf drives every corner. You can rerun a corner with
`signoff sim signoff/qpll_qdiv.toml qdiv_fmax --corner NAME`, which made the figures below on commit 5b433e9
(extracted divider).

| ibias_cml line (µA) | fmax at tt (GHz) | fmax at slow (GHz) | fmax at fast (GHz) |
|---|---|---|---|
| 166.7, least over the crossings | 7.6 | 6.3 | 8.5 |
| 204.8, nominal at tt | 7.7 | 6.4 | 8.7 |
| 228.3, most over the crossings | 7.6 | 6.4 | 8.7 |

Each run took 3.7 (slow), 5.2 (tt) and 6.2 (fast) CPU minutes for 29, 39 and 45 transients. The earlier bench
drove a fixed 150 µA, 73 % of the nominal, and gave 7.5, 6.2 and 8.3 GHz in CI run D.

## Repository

| Path | Holds |
|---|---|
| `cells/` | xschem leaf schematics, one block a file, with the reason for each size beside the device |
| `spice/` | `qpll_top.spice` (the loop with coil, lane loads and estimated wire loads), the coil, the lane load and the generated oscillator sizes |
| `benches/` | ngspice decks of every block, the command benches (`vco`, `spur`, `power`, `model`, `loop`, `logic`, `flow`, `drift`), the behavioural loop and the configuration of `make lock-full` |
| `qpll/` | Python: device sweeps and fits, coil model, oscillator model, genetic algorithm and Pareto front, tuning, spur, quadrature, lock-figure and monitor measurements |
| `qpll/model/` | the edge-by-edge loop model: fit file, filter network, plant, linearised loop, jitter from device noise, block runs that fit it, cold start of the RTL around it |
| `rtl/` | SystemVerilog of the controller `qpll_ctrl` (sequencer, band search, gain trim, lock detection, registers, monitor counting) |
| `tb/` | cocotb bench of the controller around the model, its reset test and the cold start of the model bench |
| `tests/` | pytest, with `tests/cases/` (the corner fits and the hand-written model case), `tests/fixtures/` and `tests/faults/` (planted faults) |
| `flow/` | the controller's OpenROAD flow: `run.sh`, its configuration, SDC and step scripts (*qpll_ctrl place and route*) |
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
| `make flow` | the controller through the OpenROAD flow in `build/flow` |
| `make sweeps` | the device sweeps behind the fits in `qpll/fits/` |
| `make vco-sizes` | the GA, writing `spice/qpll_vco_sizes.spice` and `doc/vco_pareto.png` |
| `make vco-seeds` | the GA from seeds 1, 2 and 3 beside seed 7, writing the record `doc/vco_seeds.md` |
| `make crossings` | every block bench at the crossings of the corner ranges, writing `doc/crossings.md` |
| `make layout` | the drawn divider `build/layout/qpll_qdiv.gds` from `layout/qpll_qdiv.tcl` |
| `make layout-plot` | `doc/qdiv_layout.png` from the GDS |
| `make signoff` | `signoff run` on `signoff/qpll.toml` and `signoff/qpll_qdiv.toml` |

The Python packages are numpy, scipy, matplotlib, pillow, pytest and cocotb, all served as named. The logic
bench needs Icarus Verilog (`iverilog`, `vvp`), and the flow bench OpenROAD, Yosys and the OpenROAD flow scripts
in `$FLOW_HOME`. The behavioural loop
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
| qpll_filter | loop filter | 4 kΩ rppd to vrest, 1.97 pF MIM (3.3 pF with the fine varactor at tt) and 20 pF MIM |
| qpll_vco | LC oscillator without its coil | NMOS and PMOS cross pairs, PMOS tail (its mirror diode is in qpll_bias), AC-coupled main and fine varactors, 4-bit MIM bank; sizes from the GA |
| qpll_vcobuf | tank isolation | CML buffer |
| qpll_qdiv | quadrature divide-by-two | two symmetric CML latches in a ring |
| qpll_qbuf | quadrature buffers | CML-to-CMOS converters AC-coupled into self-biased inverter chains of one threshold, inverter drivers, fb_tap and mon_tap from the lane spines |
| qpll_div16 | feedback divider | four TSPC stages with reset |
| qpll_presc | monitor prescaler | 7-bit ripple counter, enable retimed on mon_tap |
| qpll_bias | bias | constant-gm core, pump reference as vrest's divider over a matched rppd, buffered vrest and vmid, the tail's mirror diode fed from the pump reference behind a 50 kHz RC with a boost that discharges it during fast start, vvar behind a 20 kHz RC, fast start |
| qpll_coil | coil (SPICE) | double-pi model, Q from the corner's coil_q |
| qpll_laneload | lane clock input (SPICE) | an inverter input and its local wire |

qpll_qbuf has one port more than the plan's table, ibias_cml after q_n, because its converters are biased from the
CML bias line. The oscillator sizing is described in `doc/vco_sizing.md`, the loop runs in `doc/loop.md`, the
temperature drift case in `doc/drift.md`, the crossings in `doc/crossings.md` and the design review in
`doc/design_review.rst`. Each design failure met so far has a short note in `doc/failures/`.
