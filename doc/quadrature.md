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

In attempt 3 the mean of the largest spacing error is 2.60, 3.48 and 2.03° at tt, slow and fast, against
2.93, 3.53 and 2.42° in attempt 2 with the divider extracted. The quad bench now averages the spacing over
eight output cycles from 6 ns instead of sixteen; on two samples at tt and two at slow the two windows gave the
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
| qpll_qdiv, extracted | | | | not run |
| qpll_qbuf | 1.69 | 2.45 | | sigma of one spacing, 10 and 6 samples |
| qpll_qbuf | 6.10 | 9.53 | | mean plus three sigma of the largest error, 10 and 6 samples |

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

## Status

quad_error is not met at any corner after three recorded attempts and stays in `signoff/pending` with these
figures. The chain needs its edge timing set after the CMOS buffers, either by retiming the four phases on the
4.8 GHz clock, which gives qpll_qbuf the clock as a port, or by a correction of the spacing; the specification
asks for the spacing untrimmed, so a correction has to be continuous and not a start-up trim. qbuf's power (10.2
mW against 8) and its duty cycle (51.4 to 52.0 % at tt) are also still open.
