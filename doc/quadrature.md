# Quadrature spacing

The four lane phases are set by three blocks in series. qpll_vcobuf turns the tank into the 4.8 GHz CML clock,
qpll_qdiv divides it by two in two latches (I follows the rising clock crossings and Q the falling ones), and
qpll_qbuf turns the four CML outputs into CMOS phases on 1 mm spines with four lane loads each. The row
quad_error judges the largest of the four spacing errors, as mean plus three sigma over 20 mismatch samples at
each corner, with the divider extracted, the clock from the oscillator's own tank and the bias from qpll_bias
(the `quad` bench). The limit is 3°, and the plan's budget is 0.5° systematic and 0.55° one sigma for the
whole chain.

## Row by attempt

Every figure is from `signoff sim signoff/qpll.toml quad --corner CORNER` (20 samples, seeds as signoff draws
them) or from a CI run, as named (the CI runs are those of the README's results). Sigma is taken over the 20 samples of the largest spacing error.

| Attempt | Cells | tt | slow | fast | Sigma tt, slow, fast | Run |
|---|---|---|---|---|---|---|
| 1 | first cut, schematic | 7.0 | 41 | 6.5 | | `signoff sim` on the first cut, before CI run A |
| 2 | qbuf restored at the slow corner, taps taken from the lane spines, schematic divider | 6.33 | 7.46 | 5.42 | | CI run C |
| 2, divider extracted | the same cells, qpll_qdiv extracted | 7.27 | 7.82 | 6.06 | 1.45, 1.43, 1.21 | `signoff sim`, 20 samples |
| 3 | qpll_vcobuf resized (see below), divider extracted | 5.72 | 7.13 | 4.77 | 1.04, 1.22, 0.91 | `signoff sim`, 20 samples, and CI run D (the same figures) |
| 3, on the rebuilt ibias_cml line | the same cells, qpll_bias with the line of vfilt over rppd (not an attempt at this row) | 6.90 | 9.47 | 4.56 | 1.31, 1.85, 0.82 | CI run I |
| 3, with the tail current from the pump reference | the same cells, the oscillator's tail from the pump reference, which changes the tank's swing (not an attempt at this row) | 5.16 | 7.92 | 3.62 | 0.97, 1.70, 0.67 | CI run K |
| 5, baseline | the committed cells with the quad preset written again from them | 5.18 | 7.96 | 3.63 | 0.974, 1.708, 0.672 | `signoff sim signoff/qpll.toml quad --corner CORNER` on commit 7d460fc |
| 5, spacing loops at equilibrium | qpll_qloop and qbuf's delay controls, each sample at its loops' equilibrium | 1.10 | missed, 7 of 20 samples fail (2.65 over the 13 that converged) | 1.02 | 0.185, 0.530, 0.206 | CI run L (commit e521e31) |
| 5, the same with the loops open | the same samples in their loops-open window | 7.01 | 16.6 over the 13 | 4.44 | 1.395, 3.258, 0.804 | CI run L |
| 5, with the clamp and the Newton search | the low clamp on each line, each sample at its loops' equilibrium by Newton steps with Broyden's update | 1.10 | not measured, 18 of 20 samples gave no value | 0.92 over 19 of 20 | 0.183, -, 0.182 | CI run M (commit 6e14897) |
| 5, the same with the loops open | the same samples in their loops-open window | 6.96 | 22.95 | 4.40 | 1.38, 4.64, 0.79 | CI run M |

The baseline of attempt 5 runs the same draws as CI run K, because the devices of the cells and the seeds are
the same, and only the preset differs. It moves the row by 0.02 to 0.04°, so the stale preset had not distorted run K's figures by more
than that. Its means and duty cycles are below (20 samples a corner, schematic cells with the extracted
qpll_qdiv). The duty columns give the mean of each phase over the samples and the range over every phase and
sample.

| Corner | Mean (°) | Sigma (°) | Mean plus three sigma (°) | Mean duty of ck0, ck90, ck180, ck270 (%) | Duty range (%) | Largest duty sigma (%) |
|---|---|---|---|---|---|---|
| tt | 2.254 | 0.974 | 5.177 | 51.65, 51.60, 51.58, 51.50 | 50.37 to 52.64 | 0.47 |
| slow | 2.834 | 1.708 | 7.960 | 52.04, 51.78, 51.83, 51.85 | 50.23 to 53.63 | 0.77 |
| fast | 1.612 | 0.672 | 3.627 | 51.52, 51.56, 51.49, 51.38 | 50.57 to 52.19 | 0.33 |

The start check read +0.21 to +0.94 % at tt, +0.23 to +0.80 % at slow and +0.10 to +0.96 % at fast over these
samples.

In attempt 3 the mean of the largest spacing error is 2.60, 3.48 and 2.03° at tt, slow and fast, against
2.93, 3.53 and 2.42° in attempt 2 with the divider extracted. The quad bench now averages the spacing over
eight output cycles, from 6 ns in attempt 3 and from 3 ns since the preset start (below), instead of sixteen; on two samples at tt and two at slow the two windows gave the
same error within 0.011°. The samples of attempts 2 and 3 are not the same draws, because the resized buffer
has more instances and every later instance draws other values for the same seed.

## Share of each block

A block's share was measured with mismatch left on in that block only (mm_ok=0 on every other kit instance),
on copies of the quad deck. These runs are fewer than the row's 20 samples, and the cells left blank were not
run.

| Block | tt | slow | fast | Figure, samples |
|---|---|---|---|---|
| qpll_vcobuf, first cut | 1.1 to 1.9 | | | largest spacing error, 3 samples |
| qpll_vcobuf, before the resize | 1.48 | | | rms of the alternating part, 10 samples |
| qpll_vcobuf, after the resize | 0.49 | 0.47 | 0.39 | the same, 10, 5 and 5 samples |
| qpll_qdiv, first cut (schematic) | 0.7 to 1.4 | | | largest spacing error, 3 samples |
| qpll_qdiv, extracted | | | | see below |
| qpll_qbuf | 1.69 | 2.45 | | sigma of one spacing, 10 and 6 samples |
| qpll_qbuf | 6.10 | 9.53 | | mean plus three sigma of the largest error, 10 and 6 samples |

The three blocks were measured again on the cells of commit 2107986 with one figure for all of them, the largest
spacing error as the row takes it, on seeds 1 to 10 at tt and 1 to 6 at slow. The decks are copies of the decks
that `signoff sim signoff/qpll.toml quad --samples 2` wrote at each corner, with only the seed changed and mm_ok=0
on every kit instance outside the block, run with plain ngspice. The same deck with mm_ok=0 on every instance
gives 0.14° at tt and 0.25° at slow, which is the systematic part (the drawn divider's skew among it). The fast
corner was not run.

| Block with mismatch | tt mean, sigma (°) | tt mean plus three sigma (°) | slow mean, sigma (°) | slow mean plus three sigma (°) |
|---|---|---|---|---|
| qpll_vcobuf | 0.47, 0.30 | 1.36 | 0.62, 0.32 | 1.58 |
| qpll_qdiv, extracted | 0.47, 0.35 | 1.51 | 0.45, 0.10 | 0.74 |
| qpll_qbuf | 2.18, 1.31 | 6.12 | 2.78, 2.23 | 9.46 |

The extracted divider's share is about that of the buffer before it, and qpll_qbuf still carries nearly all of
the row. One tt seed (10) gives the divider 1.36°, which sets most of its sigma there.

qpll_qbuf alone is over the limit. Its share is spread over every stage of each path by gate area, and neither
sizing nor coupling the four paths brought it near 0.3° one sigma within its power (see the notes "qbuf share
of the quad spacing error" and "Coupled paths in qbuf against mismatch"). The resize of qpll_vcobuf cut that
block's share by a factor of three (note "qpll_vcobuf mismatch moves the quadrature spacing").

## Extracted divider against its schematic

The `qdiv` bench drives qpll_qdiv from the oscillator's tank through qpll_vcobuf with the bias from qpll_bias,
at the nominal ibias_cml line and at 70 and 150 % of it. The extracted runs are `signoff sim signoff/qpll.toml
qdiv --corner CORNER`, and the schematic runs the same with `--schematic`. The highest input frequency comes
from the divider's own configuration (see "qpll_qdiv layout").

| Figure | tt, schematic | tt, extracted | slow, schematic | slow, extracted | fast, schematic | fast, extracted |
|---|---|---|---|---|---|---|
| I/Q skew at nominal bias (°) | -0.001 | -0.175 | 0.001 | -0.161 | -0.001 | -0.184 |
| I/Q skew at 70 and 150 % (°) | 0.000, -0.003 | -0.238, -0.074 | 0.168, -0.001 | -0.368, 0.019 | -0.001, -0.002 | -0.225, -0.166 |
| Output swing at 70, 100 and 150 % (mV) | 285, 443, 514 | 278, 441, 499 | 228, 357, 332 | 211, 343, 304 | 256, 405, 600 | 253, 410, 605 |
| qdiv power at nominal bias (mW) | 2.984 | 2.983 | 2.376 | 2.369 | 3.156 | 3.157 |
| Highest input frequency (GHz) | 8.2 | 7.5 | 6.8 | 6.2 | 8.8 | 8.3 |

The layout adds a systematic I/Q skew of about 0.17° at nominal bias. It comes from the n outputs carrying about
1.4 fF more than the p outputs, where the lower gate bar of each hold pair runs beside the clk_p bar.

## Start of the bench

Each sample of the quad bench starts in steady oscillation and measures two cycles of ck0 from 4 to 5.5 ns
(`doc/quad_cycles.md`). The preset state is the corner's block in `spice/quad_preset.spice`, which `python3 benches/quad_preset.py` writes
from nominal runs of the bench's earlier start (a 200 µA kick into the tank and the divider held unbalanced, run
to 12 ns). At the last peak of the coil current before 12 ns the coil holds only its resistive drop, so the
operating point can carry that current. Every net of the VCO, its buffer, the divider, the quadrature buffers and
the lane loads is held there by `.ic`, one release current on each tank node puts the tank on its recorded
voltages, and differential offsets on the buffer's input and the varactor gates stand in for the inner nodes of
the kit's devices that `.ic` cannot set (see the note "quad preset start leaves a slow duty error"). The bias
lines, the tank and the sample's own mismatch come from the operating point, which nodesets from the nominal one
let Newton find without gmin stepping. The preset is the same for every sample. When a cell changes, you rerun
`signoff sim signoff/qpll.toml quad --corner tt,slow,fast --samples 0 --out DIR` and then the generator on DIR.

Each block also gives the coil current at its preset instant as `.csparam preset_coil_current`, and the deck checks
its own start against it. The first peak of the coil current comes half a tank period after the release, with the
other sign, and the deck takes it as the generator takes the preset's (the largest sample and a parabola through
its neighbours). It prints the peak as first_peak_ma and its difference from the preset's as
preset_peak_error_pct, and stops with `quit 1` when the difference is more than 2 %. If you see that stop, the
preset is older than the cells and you must write it again. The long start that the generator and the crossings
runs use gives a zero coil current, which the deck reads as a start without a preset.

The check sees only half a period of settling, so it reads a stale tank at a fraction of its error. The preset
written before the tail current moved to the pump reference carried 34.195, 30.095 and 35.105 mA at tt, slow and
fast, where the committed cells settle at 33.936, 26.732 and 40.133 mA. Run without mismatch on a scratch copy of
that preset with its currents added, the check read +0.41, -0.97 and +3.54 %, so it stopped the fast block and
passed the slow one, 12.6 % high. On the preset written again (commit 7d460fc, of an earlier history whose changes commit 8743f28 holds) it reads +0.50, +0.48 and +0.45 %
without mismatch and +0.56 to +0.79 % on seeds 1 to 3 at the three corners (`signoff sim signoff/qpll.toml quad
--corner tt,slow,fast --samples 0` and `--samples 3`, schematic cells with the extracted qpll_qdiv). The new
preset agrees with a kicked start within 0.03° on those nine samples ("Quad bench window", section "Preset
start against the kicked start"). Without mismatch the new preset moved the spacing error from 0.150, 0.296 and
0.146° on the stale preset to 0.140, 0.279 and 0.145°.

The preset was not written again when the oscillator was resized, so from the stale preset the spacing still
moved after 10 ns and the row read 0.38 to 0.56° away from a settled long run on six samples. It has since been
written from the resized cells, and the window chosen on it (`doc/quad_cycles.md`).

The table compares the largest spacing error (°) of the same three seeds at tt and slow from each start, on the
earlier oscillator sizes and the earlier window of eight cycles from 3 ns. The runs
are `signoff sim signoff/qpll.toml quad --corner CORNER --samples 3` on commit fec504e (earlier start) and on the
preset deck that replaced it, both with the extracted divider. The columns at 13.5 ns come from 18 ns scratch runs
of the earlier deck's sample folders, and those at 6 ns for the preset from the same preset before its nodesets
were added, with the window moved to 6 ns.

| Sample | Earlier start, from 6 ns | Earlier start, from 13.5 ns | Preset, from 3 ns | Preset, from 6 ns | Preset from 3 ns less earlier from 6 ns |
|---|---|---|---|---|---|
| tt, seed 1 | 2.685 | 2.699 | 2.722 | 2.715 | +0.037 |
| tt, seed 2 | 0.679 | 0.646 | 0.635 | 0.641 | -0.043 |
| tt, seed 3 | 3.760 | 3.742 | 3.725 | 3.728 | -0.034 |
| slow, seed 1 | 4.736 | 4.781 | 4.800 | 4.800 | +0.064 |
| slow, seed 2 | 2.171 | 2.172 | 2.136 | 2.153 | -0.035 |
| slow, seed 3 | 3.861 | 3.846 | 3.818 | 3.828 | -0.042 |

Five of the six samples agree with the earlier start within 0.05°, and slow seed 1 differs by 0.064°. The earlier
start had not settled at 6 ns: from 6 to 13.5 ns it moves by up to 0.044°, in five samples towards the preset's
figure, while the preset's figure from 3 ns is within 0.017° of its own from 6 ns. The growing oscillation leaves
differential charge on the slow coupling nodes (the buffer's input, the bank whose switch band 8 leaves off),
which decays over tens of nanoseconds. Against the earlier start from 13.5 ns the preset differs by 0.011 to
0.036°.

One sample at tt (seed 1) costs 66.5 s of CPU and 67.1 s of wall time from the preset, against 96.8 s and 97.7 s
from the earlier start, measured side by side by `/usr/bin/time` on the two run folders' decks at a load of 14 to
19 on eight cores. The preset's operating point takes about 1 s (15.5 s without the nodesets) against 6.6 s, and
the transient is 7.2 ns against 10.2 ns. The output frequency of the three samples is about 0.2% lower from the
preset, because the earlier start's growth pulls vvar about 20 mV down through the varactor bias resistors and the
preset leaves it at its operating point. Their duty cycles, ibias_cml line and power stay within 0.2%.

Over the row's 20 samples at tt (`signoff sim signoff/qpll.toml quad --corner tt` on the preset deck) the row
reads 5.72° (mean 2.59°, sigma 1.04°), as in attempt 3 and CI run D. The 20 samples at slow and fast were not run
from the preset.



## Attempt 4, a differential converter

A qpll_qbuf that converts each of I and Q once, differentially, and drives the spines through pseudo-differential
inverter pairs was tried on the stand-in bench (qbuf alone on ideal quadrature sines, mismatch in qbuf only, `signoff sim` on schematic-level netlists). No
variant came near 0.5° one sigma, and every complete variant was worse than the cell as it is (the note
"Differential qbuf against its spacing budget"). Each CMOS stage moves its edge by its drive error times its delay,
about 0.5° a stage at 2.4 GHz, so even the inverter chain alone, driven by ideal rail-to-rail edges, gives 0.91° one
sigma at tt for 7.2 mW. The cell is unchanged, and the quad bench was not rerun. A continuous correction of the
spacing on the spines is the route left, and it has not been tried.

## The clock path at the crossings

qpll_vcobuf, qpll_qdiv and the converters of qpll_qbuf take their tails from the ibias_cml line of qpll_bias.
The line used to follow the constant-gm core alone and gave 92.6 µA at slow_cold against 207 µA at fast_hot_low,
so the buffer swung too little at the cold end and the chain stopped there. It is now the sum of a current set by
vfilt across rppd, matched to the CML loads, and four units of the core, which rise with heat and hold the
latches' gain at 125 °C (note "Bias: an ibias_cml line of vfilt over rppd alone stops the divider at 125 C"). It
gives 204.8, 180.0 and 230.8 µA at tt, slow and fast and 166.7 to 228.3 µA over the four crossings. In the
`make crossings` run of doc/crossings.md (every cell from its schematic) the vcobuf and qdiv benches meet every
criterion at all four crossings, in their 70 and 150 % cases too, and a run of the quad bench without mismatch,
started from the preset's long start and measured over eight ck0 cycles from 12 ns, gives these figures:

| Crossing | Line (µA) | Spacing error (°) | Duty of the four phases (%) |
|---|---|---|---|
| slow_cold (ss, 1.14 V, -40 °C, wcs) | 166.7 | 0.027 | 53.41 to 53.42 |
| fast_hot_low (ff, 1.14 V, 125 °C, bcs) | 226.7 | 0.003 | 51.95 |
| ss_bcs (ss, 1.2 V, 27 °C, bcs) | 228.3 | 0.011 | 51.44 |
| ff_wcs (ff, 1.2 V, 27 °C, wcs) | 185.4 | 0.004 | 51.63 |

The qbuf bench misses only its 70 and 150 % cases at slow_cold (pending row qbuf_slow_cold). In CI run I, the first on the
new line, quad_error reads 6.90, 9.47 and 4.56° at tt, slow and fast, against 5.72, 7.11 and 4.77° before. The
bias cell gained devices that draw mismatch, so every later device draws other values for the same seed and the
20 samples are new draws. To see whether the larger line itself moved the row, a scratch copy of the quad deck
took 54.8 µA off the line with a plain current sink, bringing the current into the CML mirrors back to about 150
µA at tt (125 µA at slow) while keeping the same draws: the same 20 samples then gave 7.43° at tt and 12.13° at
slow (`signoff sim` through a copy of `signoff/qpll.toml` that names the copied deck). On these draws the larger
line lowers the figure. The rise against the earlier runs is therefore not the line's current, but it is not
explained either: sigma rose from 1.04 to 1.31° at tt and from 1.22 to 1.85° at slow, and a sigma taken from 20
samples is uncertain by about 16 % of itself, which covers the change at tt but not at slow. The earlier bias
cell cannot be run on the same draws, since it has fewer devices. The new line
raised qbuf's supply power at tt from 10.2 to 10.64 mW (qbuf bench with `signoff sim`, schematic). The preset of
the quad bench was written again from the new bias cell and compared with a kicked start on six samples
(doc/quad_cycles.md).

## Attempt 5, spacing loops at the spine ends

No buffer alone meets the budget, because each CMOS stage moves its edge by its own drive error times its delay. The
spacing is therefore held by three continuous loops (qpll_qloop, `doc/qloop.md`) that act on a delay control in each
phase of qpll_qbuf (`doc/qbuf_actuator.md`). Four detectors at the spine ends read the four spacings, an RC averages
each, and three integrators drive the controls of ck90, ck180 and ck270 until adjacent averages are equal. ck0
carries the same actuator, held at mid by the cell, so that the four actuators share their mid delay and supply
sensitivity. The loops have no code and no calibration step and run whenever vdd is up, so the spacing stays
untrimmed in the specification's sense. Only the loops' own mismatch (detectors and integrators) and what lies
beyond the spine ends remain.

### Each sample at its loops' equilibrium

The loops settle in microseconds, far beyond a quad sample's few nanoseconds, so the bench finds each sample's
equilibrium from the transistors and measures the row there. The deck does it in ngspice's control language, in
the sample's own run folder and on the sample's own mismatch draw.

1. Three operating points, with the averaging nodes set by `.ic` and each integrator's output held at mid or 0.1 V
   above through a bench transconductance, give each integrator's transconductance, input offset and output
   conductance.
2. The transient starts from the preset with the outputs held at mid for its first picosecond, and is stopped and
   resumed with `stop when` and `resume`. Two early windows (from 1.0 and 2.6 ns) only set the averaging nodes,
   because a detector's output sags with its averaging node's load. The first sets each node to its detector's
   average and holds it there, the second holds it 20 mV higher for window 0, and the two held windows give each
   detector's sag against its node. From then on every detector average is read where its node would equal it,
   by that sag, and the nodes stay held while the equilibrium is searched.
3. Window 0 (two ck0 periods from 4.2 ns) gives the spacing with the loops open at nominal, each detector's average
   measured directly over whole ck0 periods, and each control line's average. The detectors' gain against vdd/360
   is fitted to the four open spacings when they spread by more than 2° rms (about 1 at tt and 1.6 to 1.9 at
   slow).
4. Each integrator's input error is the difference of adjacent detector averages less the input that its offset
   and output conductance need at its present output. A Newton step solves the three errors through a Jacobian
   against the three control lines. Its first value is the loops' gain matrix [[2,-1,0],[-1,2,-1],[0,-1,2]] times
   90°/V and the detectors' gain, and Broyden's update corrects it after every move of more than about 0.3 mV
   while each loop's own entry stays above 20°/V,
   because the actuator flattens towards the top of its swing and, at slow, a detector's gain for small moves is
   about a third of its gain over the open spread. Each move is at most 0.15 V, and each target is clamped to
   0.42 V (above the clamp's level at every corner) to vdd - 0.15 V. A loop held at a limit is reported
   (loops_at_limit).
5. A charge into each integrating capacitor moves each output to its target in 0.1 ns, and the averaging nodes are
   held at the detectors' averages that the Jacobian predicts after the move. The next window starts 0.2 ns after
   the charge. A held control line would restart its ripple (the actuators' channel charge moves each line
   by a few millivolts a cycle) at the release's phase, which was tried first and left the average up to a
   millivolt off.
6. When every free integrator's input error is at most 0.02° with the nodes held, the averaging nodes are released
   on a ck0 edge, and one more window runs with no bench source in the loops. That window is the row's. Its error
   must be at most 0.04°, because the release moves it by 0.01 to 0.03°, or the search goes on with the nodes
   held again. A sample that does not converge in 6 steps fails (8 before CI run V).
7. Last, an operating point with the averaging nodes at the final window's detector averages and each output held
   at its final average gives each integrator's input error at the row's operating point. That residual, in
   degrees of vdd/360 of detector gain, is printed (residual_deg) and must be at most 0.05°, or the sample fails.

Every `stop when` clears the earlier stops and stops on `time ge`, and the deck checks after each `resume` that
the transient stopped where it was asked (see the failure note on the stop that never came).

The row's figure (spacing_error_deg) is the last window's, at equilibrium. Beside it the deck prints the spacing
with the loops open (open_spacing_error_deg), each phase's duty with the loops open and closed, each residual,
each integrator's offset, the controls, the steps taken and the detectors' gain against vdd/360.

ngspice's `meas avg` runs one time point past its end. On a detector's high level that reads up to 3 mV off (1°),
so the averages are taken by the trapezoid rule over the saved time points with both ends interpolated, from an
eighth of a period after the ck0 edges.

### Results of attempt 5

The figures are from CI run M (commit 6e14897), 20 mismatch samples a corner with the divider extracted, every
sample at its own loops' equilibrium. The loops-open figures are the same samples' first window.

| Corner | Samples at equilibrium | Mean (°) | Sigma (°) | Mean plus three sigma (°) | Loops open, mean plus three sigma (°) | Steps | Largest residual (°) | Duty range, closed (%) | Duty range, open (%) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 20 of 20 | 0.546 | 0.183 | 1.096 | 6.96 | 3 to 5 | 0.024 | 49.51 to 52.83 | 49.28 to 52.90 |
| slow | 2 of 20 | | | not measured | 22.95 (of 20) | 8 | 0.027 | 51.02 to 69.39 | 51.05 to 59.81 |
| fast | 19 of 20 | 0.371 | 0.182 | 0.917 (of 19) | 4.40 (of 20) | 3 to 4 | 0.025 | 50.26 to 52.05 | 50.24 to 52.10 |

At tt and fast the loops hold the spacing to about a sixth of its loops-open error, and every integrator's input
error at the row's operating point is under 0.025°. One fast sample stopped in its third window on a window too
short for its periods, a bench fault mended after run M (see the failure note on the window too short). signoff
gives the row no figure when any sample gives none, so the row is not measured in run M. With the window mended,
`signoff sim signoff/qpll.toml quad --corner tt,fast` on the final deck gives 1.097° at tt and 0.946° at fast,
with all 20 samples of each at equilibrium (the fast sample that had stopped gives 0.648°).

At slow the search did not hold. Seventeen samples did not converge in eight steps, one stopped when a detector
read 0 V, one converged at 0.72°, and one rests with all three loops at their limits at 10.36°. The loops-open
error at slow is 9.0° mean and 18.9° at most, against an actuator advance of 11.0° at slow, so several samples
need more than the actuator gives. The detectors' gain for small moves at slow is about a third of their gain
over the open spread, and a line near the top of its swing moves its phase by only 10 to 15°/V, so the
Newton steps, each read from two windows of two periods, wander by tenths of a degree at slow where they converge
in three to five steps at tt and fast. Run L's slow figures (13 of 20 at 2.65°) are not comparable, because every
slow sample there that took more than about four steps read its later windows from a transient that had run on
without stopping (see the failure note on the stop that never came).

### Samples run on

tt samples 1 to 3 (2.83, 4.41 and 5.22° with the loops open) converged in four steps, and each then ran on for
25 ns after its row window with every bench source at zero (`signoff sim signoff/qpll.toml quad --corner tt
--samples 3 --at run_on=25e-9`, schematic with the divider extracted, on the committed deck). The deck's
`run_on` parameter is zero in sign-off.

| Sample | Loops open (°) | Row's window (°) | After 25 ns more (°) | Largest control move over the 25 ns (mV) |
|---|---|---|---|---|
| 1 | 2.83 | 0.685 | 0.675 | 0.03 |
| 2 | 4.41 | 0.415 | 0.412 | 0.05 |
| 3 | 5.22 | 0.410 | 0.405 | 0.04 |

The spacing at the row's window stays within 0.01° over the next 25 ns, and the controls move by tens of
microvolts, because an integrator's mirrors settle in about 0.3 µs and its input error at the row's window is
under 0.01°.

## Status

quad_error stays in `signoff/pending`. With the spacing loops at their equilibrium it is 1.10° at tt and 0.92° at
fast (19 of 20 samples) against 3°, and it is not measured at slow. What remains at slow is the actuator's advance,
which must reach past the loops-open error there (up to 18.9°) with margin, and an equilibrium search that
converges where the detectors' small-signal gain and the actuator's slope change along the path. The low clamp now
keeps every line above where the chain stops at slow, and the initial slope from either rail is shown in 12 ns
(`doc/qloop.md`), but the settling from either rail, the loops' noise in the jitter estimate and `make crossings`
on the changed cells are not yet run, and qbuf's power (12.25 mW at tt in the power bench of run M) and its 70 and
150 % cases at slow_cold are still open.
