# Differential qbuf against its spacing budget

## Symptom
A qpll_qbuf that converts each of I and Q once, differentially, and drives the spines through pseudo-differential inverter pairs was meant to bring the sigma of one spacing with mismatch in qbuf alone to about 0.5° within 8 mW. No variant came near it, and every complete variant was worse than the cell as it is. The cell was therefore left unchanged.

All figures below come from the stand-in bench (qpll_qbuf alone on ideal quadrature sines of 0.205 V around 0.925 V through 425 ohm, 405 ps period, 50 µA into ibias_cml, 200 fF spines with four qpll_laneload each, 20 fF on each tap, 12 ns at 2 ps, spacing over 12 cycles from 6 ns). Mismatch is on in qbuf and in the lane loads, whose share of the spine capacitance is too small to matter. Samples use seeds 1 to N. The sigma of one spacing is the root mean square of the 4N offsets from 90°. Duty and power come from the same deck without mismatch, and power is the qbuf supply with the spine loads.

| Variant | Corner | Seeds | Sigma of one spacing (°) | Mean + 3 sigma (°) | Duty of ck0 (%) | Power (mW) |
|---|---|---|---|---|---|---|
| cell as it is | tt | 16 | 1.64 | 5.68 | 52.52 | 10.13 |
| cell as it is | slow | 16 | 2.15 | 7.86 | 52.96 | 8.81 |
| symmetric OTA (300 µA tail, PMOS loads 8u/0.18u, output mirrors 1:2), four stages, latches on three | tt | 16 | 8.48 | 30.4 | 50.11 | 10.19 |
| symmetric OTA at L = 0.13u, mirrors 1:1 in four instances, four stages | tt | 16 | 5.47 | 16.8 | 50.16 | 9.53 |
| the same | slow | 16 | 44.7 (12 samples lost edges) | | 52.53 | 7.90 |
| the same OTA with a three-stage chain of larger inverters | tt | 8 | 20.6 | 60.1 | 45.62 | 9.22 |
| resistor-loaded pair (2 kohm, 300 µA) with source followers and 37 fF coupling caps | tt | 16 | 14.9 | 49.3 | 47.30 | 8.67 |

With mismatch in one part at a time (8 seeds), the second OTA variant gave 5.13° from the converter and 2.52° from the inverter chain. The follower variant gave 4.78° from the pair, tail and resistors, 9.38° from the followers and 9.53° from the chain.

The inverter chain was then run alone, its stage inputs driven by ideal trapezoids (40 ps edges) in place of the converter. The chain is three stages (2u/4u in two, in three, and the 12u/24u driver in six) with a latch of 1u/2u in two on the middle stage.

| Chain input | Corner | Seeds | Sigma of one spacing (°) | Mean + 3 sigma (°) | Duty of ck0 (%) | Power (mW) |
|---|---|---|---|---|---|---|
| 0.25 to 0.85 V, latches on the first two stages | tt | 16 | 2.18 | 6.32 | 52.62 | 7.42 |
| 0.25 to 0.85 V, no latches | tt | 8 | 1.87 | 5.70 | | 6.69 |
| 0.25 to 0.85 V, latch on the middle stage | tt | 8 | 1.27 | 4.16 | | 7.19 |
| rail to rail, latch on the middle stage | tt | 8 | 0.91 | 3.32 | 50.16 | 7.16 |
| the same | slow | 8 | 1.17 | 4.17 | | 6.06 |
| rail to rail, every stage in twice the instances | tt | 8 | 0.60 | 2.27 | 50.36 | 10.02 |

With the rail-to-rail input, the first stage alone gave 0.55°, the middle stage with its latch 0.59° and the driver 0.49°.

## Cause
The edges do not move mainly by threshold offsets against slew, which steeper edges would cure. Each CMOS stage moves its edge by its drive error times its delay. A stage of a few 2u devices at L = 0.13u has about 1 to 2 % of drive error from its threshold, its mobility and the 2 nm length error that the kit draws once per instance, and its delay into the next stage is 25 to 40 ps. In the chain driven 0.25 to 0.85 V without mismatch, widening one of the two first-stage NMOS instances by 5 % moved a spacing by 0.6°, and widening one latch device by 5 % moved it by 0.5°. Even with a perfect converter, the three-stage chain costs 0.9° at 7.2 mW, and doubling its area cut that only to 0.6° at 10 mW, which is already over the 8 mW aim before the converter is added.

The symmetric OTA adds the same kind of error in its current mirrors. Its outputs integrate the difference of two mirrored currents, so a gain error in any mirror moves the output crossing by that error times the 40 to 60 ps the output takes to slew. With the chain of the second variant, 1 % in one output mirror moved a spacing by 0.48° and 2 mV on i_p by 0.41°. A heavier first stage slowed the output and raised these to 1.9° and 1.5°. The PMOS diode nodes do not follow the 2.47 GHz input (they swing about 0.2 V, close to a sine), so the off side never turns off and the output is a ratio of two partly-on mirrors.

A resistor-loaded pair matches well, but its output sits near 0.9 V and swings at most 0.6 V because its drain cannot fall below its source. After a follower and a coupling cap the first inverters see 0.33 V of swing at 3.5 mV/ps, so every threshold and the followers' DC level turn into large time errors.

The input pair also costs more than the architecture assumes (2 mV against 9 mV/ps). On this bench the differential slope at the gates is 5.4 mV/ps (the 425 ohm source and the pair's gate capacitance take 10 % at 2.47 GHz), and a pair of 16u/0.26u per side has 2.7 mV of offset, which alone gives about 0.6° of spacing. Halving that needs four times the area on the divider's outputs.

## Status
Not met, and the cell is left as it is. At this power an open-loop buffer in this kit holds about 1° of spacing sigma in its CMOS stages alone, so the 0.5° share has to come from correcting the spacing, for example by the continuous loops on the spines that finding 19 of the design review proposes, and not from a new converter. The no-clock supply current and the qbuf bench were not measured on any variant because none of them was a candidate.

## Run
The variants are scratch SPICE netlists of qpll_qbuf at schematic level, written by a script and run with `signoff sim` on the stand-in bench in build/qbufwork (`--samples 16` or 8 at tt and slow, and `--at` for the ideal chain inputs). The attributions switch mismatch off with mm_ok=0 on every device outside the part named. The single-device sensitivities come from plain ngspice runs of the same bench at tt without mismatch. None of these files is kept in the project.
