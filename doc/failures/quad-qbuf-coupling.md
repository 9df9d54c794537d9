# Coupled paths in qbuf against mismatch

## Symptom
With mismatch only in qpll_qbuf, the sigma of one phase spacing is 1.65° at tt and the mean plus three sigma of the largest spacing error is 5.7°. The quad_error row allows 3° for the whole chain, and the plan gives qbuf about 8 mW. Sizing did not move the share (see "qbuf share of the quad spacing error"), so the four paths were coupled to each other to average their errors instead of passing them on.

## What was tried
Two kinds of coupler were added to the cell as it is, each built from equal instances of a small inverter:

- A latch between complementary nodes: one inverter from second0 into second180 and one back, the same for 90 and 270, and again on the fourth stage.
- A quadrature coupler on the fourth stage: an inverter into each node (fourth0) from the node of the phase 90° later (fourth90), so that the four nodes pull each other towards quadrature like a coupled ring.

The coupler strength is given against the drive of the stage whose node it loads. At 1:4 on the fourth stage each inverter is 1u/2u at L = 0.26u in four, against the stage's 8u/16u at 0.13u. On the second stage the latch inverters are the same devices in two.

Every variant was run on the stand-in bench of the earlier note (qpll_qbuf alone on ideal quadrature sines, tt, mismatch in qbuf only) over seeds 1 to 16. The sigma of one spacing is the root mean square of the 64 spacings' offsets from 90°. The couplers are placed after the existing devices in the netlist, so each seed gives the existing devices the same mismatch as in the cell as it is (the spacing offsets of a variant and of the cell correlate by 0.90 to 0.97). The paired ratio is the sigma of a variant against that of the cell as it is over the same seeds, with the 90 % interval of a bootstrap over seeds. Duty, nominal error and power come from the same deck without mismatch.

| Variant | Name | Sigma of one spacing (°) | Paired ratio | Error mean (°) | Mean + 3 sigma (°) | Nominal duty of ck0 (%) | Nominal error (°) | qbuf power (mW) |
|---|---|---|---|---|---|---|---|---|
| cell as it is | base | 1.65 | 1 | 2.27 | 5.68 | 52.52 | 0.002 | 10.24 |
| latches on the second and fourth stages, 1:4 | latch24 | 1.64 | 1.00 (0.87 to 1.13) | 2.24 | 5.34 | 52.77 | 0.006 | 11.90 |
| quadrature coupler on the fourth stage, 1:4 | quadnext4 | 1.40 | 0.85 (0.80 to 0.89) | 1.88 | 4.96 | 54.79 | 0.007 | 11.46 |
| the same at 0.7u/1.4u and L = 0.18u in four (1:4, half the gate area) | quadnext4_short | 1.49 | 0.90 (0.85 to 0.95) | 1.98 | 5.31 | 53.60 | 0.004 | 11.22 |
| quadrature coupler on the fourth stage, 1:2 (in eight) | quadnext4_strong | 1.25 | 0.76 (0.71 to 0.83) | 1.73 | 4.55 | 55.97 | 0.007 | 12.69 |
| quadrature couplers on the third (1:4, in two) and fourth stages (1:4) | quadnext34 | 1.29 | 0.78 (0.72 to 0.84) | 1.77 | 4.35 | 52.29 | 0.003 | 12.04 |
| latches as above and the quadrature coupler, 1:4 | latch24_quadnext | 1.36 | 0.83 (0.73 to 0.92) | 1.93 | 4.63 | 54.58 | 0.007 | 12.89 |
| quadrature coupler on the fourth stage from the phase 90° earlier, 1:4 | quadprev4 | not run | | | | 57.31 | 0.002 | 13.00 |
| latches on the four outputs (1u/2u at 0.26u in ten) | latchck | not run | | | | 51.10 | 0.003 | 13.37 |

The last two were run without mismatch only. The coupler from the earlier phase fights the node instead of reinforcing it, and the output latches add 3.1 mW, so neither was sampled.

The variant at 0.18u (quadnext4_short), the only one within 1 mW of the cell as it is, was also netlisted from a schematic and run on the qbuf bench with `signoff sim` at tt and slow. Every figure was measured in all six cases and div16 divided by 16 in each. The cell as it is was run on the same bench at tt only.

| Figure | tt, 100 % | tt, 70 % | tt, 150 % | slow, 100 % | slow, 70 % | slow, 150 % |
|---|---|---|---|---|---|---|
| Spacing error (°) | 0.120 | 0.209 | 0.135 | 0.242 | 0.435 | 0.360 |
| Duty of ck0 (%) | 53.07 | 53.07 | 52.66 | 53.14 | 53.34 | 52.26 |
| Rise time, worst phase (ps) | 39.2 | 39.2 | 39.2 | 54.5 | 54.7 | 54.6 |
| qbuf power (mW) | 11.16 | 10.69 | 11.79 | 9.32 | 8.74 | 9.84 |
| Cell as it is: spacing error (°), duty of ck0 (%), power (mW) | 0.118, 51.93, 10.16 | 0.237, 51.92, 9.71 | 0.136, 51.46, 10.78 | | | |

## Cause
The latches force true and complement to cross together, but they do not set the duty cycle. The spacings are measured on rising edges only, so ck180 rises where ck0 falls, and a duty error of ck0 is a spacing error. With the latches the offset of ck180's rising edge from ck0's became tied to the duty of ck0 (correlation 0.74 against 0.22), and its sigma fell only from 1.89 to 1.76°. The sigma of ck0's duty cycle is 1.69° (0.47 %) in the cell as it is and 1.5 to 1.6° in latch24, quadnext4 and quadnext4_strong. Each stage's threshold error moves its rising and falling edges in opposite directions because its edges are slow, so most of the error is a duty error that no coupling of complementary nodes removes.

The quadrature coupler works in the expected direction. At 2.4 GHz the fourth-stage node is mostly capacitive, so the inverted current from the phase 90° later lands in phase with the node and pulls it towards the mean of its neighbours. The coupler from the earlier phase lands in opposition and costs 2.8 mW more. The averaging is only in proportion to the coupler's share of the node's drive, and the spine driver after the coupled node (0.46° of the share) is not averaged at all. The cut therefore grows slowly with strength: 15 % at 1:4 and 24 % at 1:2.

Every coupler costs power, because it fights the main stage for part of each cycle and adds gate load to the node that drives it. The quadrature couplers also move the nominal duty cycle of ck0 further from 50 % (54.8 % at 1:4, 56.0 % at 1:2). Halving the coupler's gate area at the same strength saved 0.24 mW and gave up a third of the cut.

## Status
Not met, and the cell is left as it is. The best cut inside 1 mW of extra power is 10 % (0.7u/1.4u at 0.18u, +0.98 mW), and the best cut found is 24 % at +2.45 mW. None of the variants brings the mean plus three sigma near 3°, the lowest being 4.35°. A 30 % cut would need couplers stronger than any tried here, and the 22 and 24 % cuts already cost 1.8 and 2.45 mW, which the 8 mW aim rules out. Coupling the paths does not change the conclusion of the earlier note that the edge timing has to be set after the buffer chain.

## Run
The stand-in decks, the coupled netlists and the scripts that wrote and summarized them were scratch files under build/ and are not kept in the project. Each variant was netlisted into qpll_qbuf's place, run on the stand-in bench with plain ngspice over seeds 1 to 16, and compared with the cell as it is over the same seeds. The bench figures come from `signoff sim signoff/qpll.toml qbuf --corner tt` and `--corner slow` with the coupled netlist in place of build/netlists/qpll_qbuf.spice.
