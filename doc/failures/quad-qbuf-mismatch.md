# qbuf share of the quad spacing error

## Symptom
qpll_qbuf alone is enough to miss the quad_error row. With mismatch switched on only inside qpll_qbuf (mm_ok=0 on every other instance, including the extracted divider, the bias cell, the oscillator, the lane loads, div16 and presc), the quad bench gave these figures from the schematic of qpll_qbuf with the extracted divider:

| Corner | Samples (seeds) | Spacing error mean (°) | Sigma (°) | Range (°) | Mean + 3 sigma (°) | Sigma of one spacing (°) |
|---|---|---|---|---|---|---|
| tt | 10 (1 to 10) | 2.18 | 1.31 | 0.57 to 4.23 | 6.10 | 1.69 |
| slow | 6 (1 to 6) | 2.79 | 2.25 | 0.59 to 6.54 | 9.53 | 2.45 |

Without any mismatch the same deck gives 0.12° at tt. The fast corner was not run. On the same six seeds the slow figures are about 1.4 times the tt figures. With mismatch in every block, `signoff sim signoff/qpll.toml quad --samples 2` gave 1.86 and 3.29° at tt and 2.74 and 3.24° at slow, so the qbuf share alone is already above the 3° limit. Its sigma at tt (1.31°) is more than four times the 0.3° that would leave room for the other blocks.

## How the share was measured
The decks are copies of the decks that `signoff sim` wrote for one tt and one slow sample of the quad bench, with only the seed changed and mm_ok=0 added to every kit device outside qpll_qbuf. They run with plain ngspice and a .spiceinit that loads the kit's OSDI models.

To try sizes quickly, qpll_qbuf was also run alone with ideal quadrature sines in place of the divider (0.205 V amplitude around 0.925 V, 425 ohm source, 405 ps period, 50 µA into ibias_cml, the same spines and lane loads, 27 fF and 24 fF on the taps, 12 ns, spacing over 12 cycles from 6 ns). This stand-in takes 25 s a sample instead of about 4 minutes and agreed with the quad bench within 0.12° on seeds 1 and 2 (0.92 against 0.81°, 3.35 against 3.47°). It gives 10.24 mW for qbuf at tt, as the qbuf bench does.

## Cause
The share is spread over every stage of each path. The stand-in bench at tt was run with mismatch on in one group of devices at a time (6 seeds each). The sigma of one spacing for each group was:

| Devices with mismatch | Sigma of one spacing (°) |
|---|---|
| converter input pairs (MCI_*, MCQ_* inputs) | 0.33 |
| converter tails and mirror reference | 0.29 |
| converter loads (RCI_*, RCQ_*) | 0.11 |
| coupling caps and slicer feedback resistors | 0.10 |
| slicer (M*_1*) | 0.76 |
| second stage (M*_2*) | 0.88 |
| third stage (M*_3*) | 0.52 |
| fourth stage (M*_4*) | 0.61 |
| spine driver (M*_5*) | 0.46 |
| taps (M*_6*, M*_7*) | 0.02 |

Their root sum square is 1.56°, against 1.65° with mismatch on in all of qbuf (16 seeds). The largest term is the slicer and the second stage together (1.16°). At 2.4 GHz none of these stages switches with sharp edges. On the stand-in bench the slicer output (first0) swings 0.10 to 1.10 V at tt but is close to a sine, and every stage works near its own bandwidth. A threshold error or a drive error in any stage then moves the crossing, or the phase of that stage, by a fraction of a picosecond. At 2.47 GHz one picosecond is 0.89°.

The per-instance length error is not the main term. Splitting every inverter stage into twice the instances at half the width left the share unchanged (1.86°, 8 seeds), so the threshold and mobility errors, which scale with the total gate area of each stage, dominate. Halving a stage's share therefore needs four times its area, and its current and input load grow with it.

## What was tried
Every attempt is a scratch schematic of qpll_qbuf (build/gen), netlisted with the kit's xschemrc and run on the stand-in bench at tt with mismatch in qbuf only. The sigma of one spacing is the figure to compare, and it is uncertain by about 20 % with 8 seeds and 15 % with 16. Power is the nominal qbuf supply power.

| Attempt | Seeds | Error mean (°) | Sigma of one spacing (°) | Nominal duty (%) | qbuf power (mW) |
|---|---|---|---|---|---|
| cell as it is | 16 | 2.27 | 1.65 | 52.5 | 10.24 |
| second stage AC-coupled (150 fF) and held at its own threshold (10 kohm) | 8 | 2.06 | 1.53 | 51.4 | 10.32 |
| the same with converter inputs 20u/0.13u in eight | 8 | 2.45 | 1.65 | 51.7 | 10.37 |
| second and third stages AC-coupled and self-biased | 16 | 2.13 | 1.52 | 50.6 to 51.4 | 10.46 |
| the same with the second and third stages 6u/12u in six | 16 | 1.83 | 1.42 | 50.8 to 51.6 | 10.82 |
| slicer and second stage 8u/16u in eight | 16 | 2.04 | 1.56 | 52.1 | 10.94 |
| first three stages 8u/16u at L = 0.26u (four times the area, same current) | 8 | 2.29 | 1.76 | 50.5 | 11.56 |
| every inverter stage in twice the instances at half the width | 8 | 2.58 | 1.86 | 53.1 | 10.49 |

No attempt moved the share by more than the sampling error, and every one raised the power, so the cell was left as it is. The AC-coupled stages do bring the nominal duty cycle about 1 % closer to 50 %, but the two-stage version also raised the nominal spacing error from 0.03 to 0.18°.

## Status
Not met, and not reachable by sizing. With the share spread evenly over about ten groups of devices, 0.3° one sigma would need roughly thirty times the gate area in every stage, far beyond the 8 mW of the plan. The edge timing has to be set after the buffer chain instead, for example by retiming the four outputs on the 4.8 GHz clock (qbuf would need clk_p and clk_n as ports), or by a correction of the phase spacing. Neither has been tried.

The other aims for qbuf are also still open. qbuf draws 10.23 mW at tt (9.76 and 10.85 mW at 70 and 150 % of ibias_cml), the duty cycle of ck0 on the qbuf bench is 51.4 to 52.0 % at tt over the three bias cases, and the converter gain at slow has not been reworked. At tt the qbuf bench now reports a spacing error of 0.127° (0.212 and 0.135° at 70 and 150 %), against the 0.009° recorded in "qbuf phases fail at slow on the real bias". The cause of that difference was not looked into.

## Run
`signoff sim signoff/qpll.toml quad --corner tt --samples 2` and the same at slow wrote the run folders whose decks and headers were copied, `signoff sim signoff/qpll.toml qbuf --corner tt` gave the bench figures, and the share decks and the stand-in bench were run with plain ngspice. Those scratch decks were under build/ and are not kept in the project.
