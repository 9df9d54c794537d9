# Lock runs

The loop is judged on transistors by two runs at every corner, because the whole IP costs about 24 ms for each
4 ps step and an 0.8 µs lock of the whole deck takes about 80 CPU minutes. The `loop` bench
(`benches/loop.py`) makes both runs at the corner it is given, after the block runs that fit the behavioural
parts of the first one.

| Run | What is transistors | What it shows | Figures |
|---|---|---|---|
| settling run | bias, reference buffer, PFD, both pumps, filter, window comparator | lock from preset codes with about 130 ps of error | phase_error_ps, initial_error_ps |
| ten-cycle runs | the whole IP (`spice/qpll_top.spice`) | ten reference cycles started in lock, once with a lead and once with a lag | lock_count, lock_sign |

The whole deck's lock is `make lock-full`, run at typical outside CI (see Whole-deck lock below).

## Running it

    make lock

runs the bench at typical and prints its figures (it sets up the venv from `requirements.txt` first). At another
corner use `signoff sim signoff/qpll.toml loop --corner NAME`. A run at one corner takes 2800 to 2900 s of CPU
on up to six cores: the ten-cycle runs, the bench's longest path, start as soon as the lock band, its tuning fit
and the bias point are known, and the other block runs and then the settling run go on beside them. It took 43
to 45 minutes beside the rest of the spec check on eight cores in the CI run of commit b887dca, and 24 minutes at
tt at a load of 4 to 13.

## Block runs and fits

Every figure that the behavioural parts use comes from runs that the bench makes at its own corner.

1. The reference latency, from the source's 50 ps edge to ref_clk crossing vdd/2, from a short run of
   qpll_refbuf loaded by qpll_pfd and the 50 fF wire estimate.
2. The delay of qpll_div16, as its own bench prints it (`delay_ps`).
3. The lock band. The oscillator with its coil, qpll_bias and the qpll_vcobuf load (`qpll/tuning.py`) is run in
   every band at vint and vfine of 0.6 V (four runs side by side), and the band whose centre lies nearest
   4.8 GHz is the lock band. The sixteen centres also go into the model's fit.
4. The tuning of that band at vint of 0.3, 0.45, 0.6, 0.75 and 0.9 V (vfine at 0.6 V) and at vfine of 0.4, 0.5,
   0.7 and 0.8 V (vint at 0.6 V). Each set is fitted by a cubic through zero in the offset from 0.6 V, so that
   the fit passes through the measured band centre, and f(vint, vfine) is the centre plus both cubics. The
   settling run and the model use this same function. The bench prints the largest residual of the fit at the
   nine points.
5. vrest and vvar from an operating point of qpll_bias, and the lock voltage of vint at vfine = vrest on the fit.
6. The capacitance that the varactors put on vfine and on vint from 0.3 to 0.9 V, from 1 MHz AC runs of
   qpll_vco with vvar at the bias cell's value. These are small-signal values at the tank's operating point.
   The filter bench found the varactor's charge for a vfine step while the tank oscillates about 20% below the
   small-signal value.

## Settling run

The deck holds qpll_bias, qpll_refbuf, qpll_pfd, qpll_cp_prop, qpll_cp_int, qpll_filter and qpll_vwin as
transistors with the top level's wire loads, and the inputs of the oscillator and the CML blocks as loads on
the bias lines. The behavioural parts are:

| Part | Model |
|---|---|
| oscillator | a current f(vint, vfine) - 32 × 150 MHz into 1 nF integrates the advance of the divided edge in ns, with each control voltage held within 0.05 V of its outer tuning points |
| varactors | nonlinear capacitors on vfine and vint, whose charge is the integral of a cubic fit of the measured capacitance from 0.3 to 0.9 V, held constant beyond |
| dividers | the advance passes an ideal delay line of the div16 delay, and fb_clk is vdd/2 (1 + tanh(50 sin 2π(150 MHz t + advance))) through 300 Ω |

The codes are preset (the lock band, ptrim = 20, pump_en high, every other control low), vint starts at the lock
voltage and vfine at vrest, and the first feedback edge is timed 120 ps after the reference's first edge reaches
ref_clk. The run lasts 0.8 µs with trapezoidal integration and a 10 ps maximum step.

| Printed figure | Meaning | Row |
|---|---|---|
| phase_error_ps | largest absolute PFD phase error over the last ten reference cycles | lock_typical (tt), lock_corners |
| initial_error_ps | PFD phase error at the first reference edge, positive when fb_clk lags | lock_start |
| kp_mhz_per_v, ki_mhz_per_v | slopes of the fit at vrest and at the lock voltage | |
| lock_band, vint_lock_v | the preset | |

Edges are the rising crossings of vdd/2, interpolated linearly, and each reference edge is paired with the
nearest feedback edge (`qpll/lockfig.py`). The extraction raises an error when there are fewer than eleven
reference edges or when a pairing is ambiguous, so that a slipped cycle never gives a number. The bench also
writes `settle.png` (control voltages and phase error) into its run folder.

## Ten-cycle runs

The whole IP starts in lock from a real operating point. The bench first solves the operating point of the
whole deck and stores every node voltage. Each transient then gives these voltages as `.nodeset` lines, with an
`.ic` on vint only, and ngspice solves a true operating point from them before it starts. The operating point of
the whole IP converges only with ngspice's `rshunt` of 10 GΩ on every node and a gmin of 0.1 nS, so both the
operating point run and the transients carry them. Each draws at most 0.1 nA from a node. The tank is kicked once
at 50 ps and the quadrature divider at 2 ns, because a noiseless simulation never leaves a balanced state, and
div_rst is released at 20 ns.

A start run with the reference held back and the pumps off measures the oscillator inside the IP from 12 to
20 ns and finds the first two feedback edges after the release. When the oscillator is more than 1 MHz from
4.8 GHz, vint is moved by the offset over the fitted Ki and the operating point is solved again there, from the
first one as its starting guess: at tt the whole IP's operating point at vint 0.578 V did not converge from
ngspice's own start (the tt run of the loop bench failed there), and from the guess it converges in 2 s. The
tank's phase at the second feedback edge has run since its kick at the oscillator's frequency, so the moved
start's edge is the start run's scaled by the measured frequency over 4.8 GHz. In CI run Q, where a second start
run at the moved vint still measured it, that scaling gave its edge within 1.5, 0.1 and 1.3 ps at tt, slow and
fast; the second start run is no longer made. The bench prints the offset of the fit
(`ten_cycle_fit_offset_mhz`) and the offset left (`ten_cycle_start_offset_mhz`), which the two ten-cycle runs
measure themselves from 12 to 20 ns, before the reference starts, where they are the start run's circuit. The first feedback period
after the release is about 35 ps longer than the others, because div16 starts from its reset state, so the runs
are judged from the second feedback edge on. Two runs follow from the same start, with the reference edge at the
second feedback edge 40 ps before it at ref_clk (lag) and 40 ps after it (lead). pump_en rises half a period
before that edge, so that the first pair of edges after the release drives no charge. Each run is judged over
eleven reference edges (ten cycles).

| Printed figure | Meaning | Row |
|---|---|---|
| lock_count | feedback periods of both runs that did not hold exactly 32 tank cycles | lock_count, at most 0 |
| lock_sign | reference cycles of both runs in which either pump's net charge opposed the phase error | lock_sign, at most 0 |
| ten_cycle_lag_first_ps, ten_cycle_lead_first_ps | the PFD error at the first reference edge of each run | |
| ten_cycle_prop_zero_fc, ten_cycle_int_zero_fc | each pump's net charge at zero error, interpolated between the cycles of both runs nearest zero on either side | |
| pump_fit_prop_zero_fc, pump_fit_int_zero_fc | the same from the model's pump fit | |
| ten_cycle_static_offset_ps | the whole IP's static phase offset, the error at which the integral pump's net charge crosses zero, interpolated between the cycles of both runs nearest the crossing | |
| pump_fit_static_offset_ps | the same from the pump fit's charge table | |

The tank cycles of a feedback period are the advance of the tank's phase between two fb_clk edges, rounded to
whole cycles. The phase counts the rising zero crossings of the differential tank voltage and is interpolated
between them, so a change of the dividers' delay by less than half a tank cycle moves no count while a cycle lost
or gained moves it by one. A pump's net charge in a cycle is the integral of the channel currents of its
transistors that end on its output net (found in the netlist), from half a period before the reference edge to
half a period after it.

## Model on the same step

After both runs the bench runs the loop model (`doc/model.md`) fitted from the same block runs, from the settling
run's start: the fit band, ptrim 20, vint at the lock voltage, vfine at vrest and the first feedback edge at the
settling run's first error. It prints step_error_pct, the largest difference of the model's PFD errors from the
settling run's over the run's 120 reference cycles, as a share of the first error (row agreement, at most 20 %).
On the tt settling run of an earlier fit, the model with Kp doubled gave 59 % and with the proportional pump's
current doubled 28 %, so either slip fails the row.

The settling run's oscillator and dividers are the model's own fits, so only the pumps and the filter can make
the model disagree with it. The bench therefore also runs the model from the first error of each ten-cycle run of
the whole IP, for its eleven edges. The IP's start keeps up to 1 MHz of offset from 4.8 GHz
(ten_cycle_start_offset_mhz), which drifts the phase by up to 1.4 ps a cycle, so the model starts off its own lock
voltage by that offset over Ki and drifts alike. It prints ten_cycle_model_lag_pct and ten_cycle_model_lead_pct, the largest difference
from each run as a share of its first error, and the larger of the two as ten_cycle_model_error_pct. No row
judges them yet.

The model's pump fit drives the detector as the IP does: qpll_refbuf on ref_clk from the same 50 Ω source,
qpll_div16 clocked from a 2.4 GHz tap on fb_clk, and the top level's wire loads on every net. A first run of the
detector and its drivers alone sets where div16's edges fall. One transient of the pumps then places every
reference edge by the error wanted in its cycle, and the fit fails when an error at the pins is more than 0.5 ps
from its aim. The bench prints each pump's charge at zero error from the fit beside the ten-cycle runs' (failure note
"PFD: static phase offset from unequal input drivers").

## Whole-deck lock

`make lock-full` runs the same bench at typical through `benches/lock-full.toml`, which gives it the time of the
long run. It starts the whole IP in lock as above and then runs 0.8 µs with the first feedback edge 125 ps late,
prints full_phase_error_ps and full_initial_error_ps, and writes `doc/lock_transient.png`.

## Behavioural reference

`benches/loop_behavioural.sp` is a plain ngspice deck that needs no PDK:

    ngspice -b benches/loop_behavioural.sp

The oscillator integrates its frequency offset into a phase node (Kp 1.0 GHz/V on vfine, Ki 200 MHz/V on vint),
the divide-by-32 is a function of that phase, and the tri-state PFD is two set-reset states on small capacitors
with a 100 ps reset delay. The pumps (100 µA each) drive the filter of the plan (4 kΩ to a 0.6 V vrest, 3.3 pF and
20 pF). It printed phase_error_ps = 4.08 and initial_error_ps = 123.4 (model, 1 µs at 4 ps, about 9 s of CPU).

## Results

The figures below are from the loop bench in the CI run of commit b887dca at each corner (schematic), with tuning
runs at 4 ps and the model started off its lock voltage by the offset that the IP's start keeps. step_error_pct
compares the model with the schematic settling run and ten_cycle_model_error_pct with the whole transistor deck.

| Figure | tt | slow | fast |
|---|---|---|---|
| lock band, vint preset from the fit (V) | 6, 0.5509 | 5, 0.6803 | 7, 0.5813 |
| Kp at vrest, Ki at the preset (MHz/V) | 588, 246 | 622, 204 | 606, 256 |
| settling run: phase_error_ps, initial_error_ps | 5.66, 134.6 | 4.32, 134.7 | 5.19, 134.5 |
| step_error_pct, model against the settling run | 3.57 | 1.50 | 6.48 |
| oscillator in the whole IP against the fit at the preset (MHz) | +6.24 | +7.77 | +5.39 |
| offset left after the start was corrected (MHz) | -0.04 | +0.02 | -0.07 |
| lag run, lead run: first error (ps) | 40.0, -40.0 | 39.9, -40.1 | 40.0, -40.0 |
| lock_count, lock_sign | 0, 0 | 0, 0 | 0, 0 |
| charge at zero error, proportional and integral, pump fit (fC) | -1.08, -0.02 | +0.02, -0.01 | -1.36, -0.29 |
| the same, ten-cycle runs (fC) | -0.88, +0.08 | +0.13, +0.33 | -0.79, -0.23 |
| static phase offset, pump fit and ten-cycle runs (ps) | +0.18, -0.60 | +0.09, -3.32 | +1.90, +1.53 |
| model against the lag and lead runs (%) | 5.05, 4.41 | 0.80, 7.61 | 7.14, 7.20 |
| CPU time of the bench (s) | 2867 | 2771 | 2934 |

lock_sign is 0 at every corner. The tuning runs at 4 ps read the tank about 4 MHz lower than at 2 ps, so the fit
now puts the IP 5 to 8 MHz above the target at the preset and the start is corrected at every corner. Run from
each ten-cycle run's first error with the same offset, the model now differs from the whole IP by 5 to 8%, where
it differed by 30.6% at fast when it started at its own lock voltage against a start that kept 0.91 MHz. At slow
the whole IP still closes the leading run faster than the model (7.61% against 0.80% on the lagging run), and the
cause is not investigated. The static phase offset of the whole IP is -3.32 ps at slow, where the integral pump's
charge at zero error is +0.33 fC. Before the oscillator was resized, the integral pump at fast crossed zero at
about -2 ps in the whole IP and lock_sign read 1 there (commit 1966991). At slow the whole IP's operating point
converged only with 1 GΩ shunts.

The whole deck's lock at typical (`make lock-full`, on the cells of commit 5a82025, schematic) started with a
PFD error of 125.0 ps at the second feedback edge and ended with a largest error of 9.9 ps over the last ten of
its 120 cycles. The error crossed zero after about 0.2 µs, undershot to about -23 ps at 0.33 µs and was returning
through the integral path at the end. The 0.8 µs took 4563 s of CPU (about 23 ms a step) beside other runs.
`doc/lock_transient.png` shows it.

![Lock of the whole transistor deck at typical](lock_transient.png)
