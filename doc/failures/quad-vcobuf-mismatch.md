# qpll_vcobuf mismatch moves the quadrature spacing

## Symptom
With device mismatch switched on in qpll_vcobuf alone, the quad bench at tt gave a largest spacing error of 0.20 to 2.48 degrees over ten samples (schematic, divider extracted). The four spacings alternate in sign (+a, -a, +a, -a), which is the signature of a duty-cycle error of the 4.8 GHz clock. The rms of that alternating part, taken as the buffer's one-sigma share, was 1.48 degrees, five times the 0.3 degree budget of the block.

## Cause
The divider's I edges follow the rising clock crossings and its Q edges the falling ones, so any shift of the differential zero crossing of clk_p and clk_n between rising and falling edges becomes I/Q skew. Two sources in the buffer set that shift. The sensitivities below come from single runs of a reduced deck (tank, qpll_bias, qpll_vcobuf and the extracted qpll_qdiv, no mismatch) with one value moved at a time.

| Source | Sensitivity | One sigma of the source (old sizes) | Share |
|---|---|---|---|
| Input pair offset | 2.0 deg per 10 mV | 2.8 mV | 0.55 deg |
| Load resistor ratio | 0.50 deg per 1 % | 1.0 % | 0.51 deg |
| Coupling MIM ratio | 0.01 deg per 1 % | 0.2 % | none |

The offset and resistor sigmas come from 200-instance operating-point runs of the kit's mismatch models (pair of four 4u/0.2u instances at 0.7 mA, rppd 2u x 2.9u). The mirror, the gate bias network and the coupling capacitors showed no share (three samples, mismatch on those devices only). The sensitivity to the pair offset is set by the gate slope, so the pair's share can be lowered only with more gate area and a larger coupling MIM, which add capacitance to the tank.

## Fix
| Device | Before | After |
|---|---|---|
| M2, M3 (pair) | 4 x (4u/0.2u) a side, 3.2 um2 | 8 x (4u/0.4u) a side, 12.8 um2, same W/L |
| C1, C2 (coupling) | 8u x 8u, 100 fF | 14u x 14u, 300 fF |
| R1, R2 (loads) | rppd 2u x 2.9u, 400 ohm | rppd 8u x 15u, 500 ohm |
| R3 (level shift) | rppd 4u x 1.6u, 120 ohm | rppd 4u x 0.8u, 70 ohm |

The larger pair halves the offset (1.4 mV one sigma), and the larger MIM keeps the gate swing at 0.72 of the tank swing. The loads have 20 times the area, and the higher value raises the clock swing at the divider, which the 70 % bias case needed. R3 was shortened to hold the clock common mode near 0.75 V.

## Results
Share of qpll_vcobuf (mismatch in qpll_vcobuf only, copies of the quad deck with mm_ok=0 on every other instance, seeds 1 to N, schematic with the divider extracted; slow and fast use the corner headers of the vcobuf bench with the kit's mismatch sections). The seeds are the same before and after, but the draws differ because the buffer has more devices.

| Corner | Samples | Alternating part, rms (deg) | Largest spacing error, mean / sd (deg) |
|---|---|---|---|
| tt, before | 10 (6 print signed spacings) | 1.48 | 1.35 / 0.69 |
| tt, after | 10 | 0.49 | 0.48 / 0.28 |
| slow, after | 5 | 0.47 | 0.50 / 0.32 |
| fast, after | 5 | 0.39 | 0.38 / 0.28 |

The quad_error row with mismatch everywhere (`signoff sim signoff/qpll.toml quad --corner tt --samples N`, schematic):

| Run | Samples | Spacing error per sample (deg) | Mean plus three sigma (deg) |
|---|---|---|---|
| before | 2 | 1.86, 3.29 | 5.6 |
| after | 4 | 2.69, 0.67, 3.75, 3.85 | 7.2 |

These few samples say nothing about the row either way. Because qpll_vcobuf comes before the divider and qpll_qbuf in the deck and now has more devices, every later instance draws other values for the same seed, so the samples of qpll_qdiv and qpll_qbuf are not the same before and after. The shares of those blocks still set the row. The clock path took 14.70 to 14.89 mW after against 14.63 to 14.72 mW before. The slow and fast corners were not run with mismatch everywhere, and no 20-sample run was made.

The vcobuf bench (`signoff sim signoff/qpll.toml vcobuf --corner tt,slow,fast`, schematic):

| Figure | tt before | tt after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| swing_mv | 292 | 323 | 242 | 271 | 276 | 311 |
| swing_low_mv | 297 | 330 | 232 | 261 | 282 | 319 |
| swing_high_mv | 286 | 317 | 249 | 279 | 269 | 303 |
| swing_bias70_mv | 216 | 245 | 190 | 219 | 198 | 232 |
| swing_bias150_mv | 374 | 405 | 278 | 312 | 379 | 419 |
| gain_db | -7.0 | -6.1 | -7.5 | -6.5 | -7.5 | -6.5 |
| tank_ghz | 4.928 | 4.889 | 4.987 | 4.941 | 4.847 | 4.812 |
| tank_low_ghz | 4.555 | 4.522 | 4.556 | 4.515 | 4.530 | 4.501 |
| tank_high_ghz | 5.335 | 5.288 | 5.449 | 5.393 | 5.209 | 5.168 |
| power_mw | 1.58 | 1.65 | 1.32 | 1.44 | 1.65 | 1.72 |

Every duty cycle stays within 0.06 % of 50 %. The swing now holds 200 mV in every case, including the 70 % line at slow and fast. The tank runs 0.7 to 1.0 % lower, which is about 1.6 % more tank capacitance, or 45 to 60 fF a side (the buffer's load grows from about 26 fF to about 85 fF a side). The vco bench was not rerun, so vco_low, vco_high and vco_overlap are not confirmed with the new buffer. On the last CI figures the lowest fmax (5.19 GHz, fast) keeps about 220 MHz over its 4.92 GHz limit after a 1 % shift, and fmin only moves further below its limit.

## Status
Not met. The share is about 0.5 degree one sigma at tt against 0.3. On the sensitivities above the new sizes should leave 0.25 degree from the pair (1.4 mV) and 0.14 degree from the loads (0.28 % ratio), 0.29 degree together, but the quad deck measures 0.49. The old sizes showed the same gap (0.75 predicted, 1.48 measured), so part of the share is not explained by these two sources. A run with mismatch on the loads alone gave 0.01 and 0.04 degree in two samples and one on the pair alone 0.72 rms in three, too few samples to locate the rest. A further halving needs about four times the gate area and the MIM, which would add another 100 fF or so a side to the tank, or an offset-cancelling loop that holds the average of clk_p - clk_n at zero through R4 and R5, whose amplifier could be large because it is off the clock path.

## Run
The share runs were copies of the deck and header that `signoff sim signoff/qpll.toml quad --corner tt` wrote, run with plain ngspice, and so were the sensitivity runs on the reduced deck. The bench runs are `signoff sim signoff/qpll.toml vcobuf` at each corner before and after the change. The scratch decks were under build/ and are not kept in the project.
